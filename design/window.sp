* ==============================================================================
* window.sp  Electrode window comparator with level shifters
* ==============================================================================

.include ladder.sp
.include comparator.sp
.include level_down.sp

.subckt window elec ibhi iblo hi lo dvdd vdd vss

* thresholds
xladder   vdd   vss  thi   tlo                  ladder

* hi when elec > thi, lo when elec < tlo
xcomp_hi  elec  thi  outhi ibhi vdd  vss        comparator
xcomp_lo  tlo   elec outlo iblo vdd  vss        comparator

* to the logic supply
xshift_hi outhi hi   dvdd  vdd  vss             level_down
xshift_lo outlo lo   dvdd  vdd  vss             level_down

* estimated wire loads
xwire_thi thi   vss  cparasitic c=20f   $ estimate, ladder tap to comp_hi
xwire_tlo tlo   vss  cparasitic c=20f   $ estimate, ladder tap to comp_lo
xwire_hi  outhi vss  cparasitic c=5f    $ estimate
xwire_lo  outlo vss  cparasitic c=5f    $ estimate

.ends window
