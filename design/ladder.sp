* ==============================================================================
* ladder.sp  Threshold ladder of the electrode window
* ==============================================================================

.subckt ladder vdd vss thi tlo

* Every segment is the same 2 um x 92.6 um rppd strip (12 kOhm), so the tap
* ratios of 28/55 and 27/55 hold at every corner. The 2 um width holds the
* mismatch of each tap near 0.35 mV sigma.

* upper arm, 27 segments
xru1   vdd  u1   vss rppd w=2u l=92.6u
xru2   u1   u2   vss rppd w=2u l=92.6u
xru3   u2   u3   vss rppd w=2u l=92.6u
xru4   u3   u4   vss rppd w=2u l=92.6u
xru5   u4   u5   vss rppd w=2u l=92.6u
xru6   u5   u6   vss rppd w=2u l=92.6u
xru7   u6   u7   vss rppd w=2u l=92.6u
xru8   u7   u8   vss rppd w=2u l=92.6u
xru9   u8   u9   vss rppd w=2u l=92.6u
xru10  u9   u10  vss rppd w=2u l=92.6u
xru11  u10  u11  vss rppd w=2u l=92.6u
xru12  u11  u12  vss rppd w=2u l=92.6u
xru13  u12  u13  vss rppd w=2u l=92.6u
xru14  u13  u14  vss rppd w=2u l=92.6u
xru15  u14  u15  vss rppd w=2u l=92.6u
xru16  u15  u16  vss rppd w=2u l=92.6u
xru17  u16  u17  vss rppd w=2u l=92.6u
xru18  u17  u18  vss rppd w=2u l=92.6u
xru19  u18  u19  vss rppd w=2u l=92.6u
xru20  u19  u20  vss rppd w=2u l=92.6u
xru21  u20  u21  vss rppd w=2u l=92.6u
xru22  u21  u22  vss rppd w=2u l=92.6u
xru23  u22  u23  vss rppd w=2u l=92.6u
xru24  u23  u24  vss rppd w=2u l=92.6u
xru25  u24  u25  vss rppd w=2u l=92.6u
xru26  u25  u26  vss rppd w=2u l=92.6u
xru27  u26  thi  vss rppd w=2u l=92.6u

* window segment
xrm     thi  tlo  vss rppd w=2u l=92.6u

* lower arm, 27 segments
xrd1   tlo  d1   vss rppd w=2u l=92.6u
xrd2   d1   d2   vss rppd w=2u l=92.6u
xrd3   d2   d3   vss rppd w=2u l=92.6u
xrd4   d3   d4   vss rppd w=2u l=92.6u
xrd5   d4   d5   vss rppd w=2u l=92.6u
xrd6   d5   d6   vss rppd w=2u l=92.6u
xrd7   d6   d7   vss rppd w=2u l=92.6u
xrd8   d7   d8   vss rppd w=2u l=92.6u
xrd9   d8   d9   vss rppd w=2u l=92.6u
xrd10  d9   d10  vss rppd w=2u l=92.6u
xrd11  d10  d11  vss rppd w=2u l=92.6u
xrd12  d11  d12  vss rppd w=2u l=92.6u
xrd13  d12  d13  vss rppd w=2u l=92.6u
xrd14  d13  d14  vss rppd w=2u l=92.6u
xrd15  d14  d15  vss rppd w=2u l=92.6u
xrd16  d15  d16  vss rppd w=2u l=92.6u
xrd17  d16  d17  vss rppd w=2u l=92.6u
xrd18  d17  d18  vss rppd w=2u l=92.6u
xrd19  d18  d19  vss rppd w=2u l=92.6u
xrd20  d19  d20  vss rppd w=2u l=92.6u
xrd21  d20  d21  vss rppd w=2u l=92.6u
xrd22  d21  d22  vss rppd w=2u l=92.6u
xrd23  d22  d23  vss rppd w=2u l=92.6u
xrd24  d23  d24  vss rppd w=2u l=92.6u
xrd25  d24  d25  vss rppd w=2u l=92.6u
xrd26  d25  d26  vss rppd w=2u l=92.6u
xrd27  d26  vss  vss rppd w=2u l=92.6u

.ends ladder
