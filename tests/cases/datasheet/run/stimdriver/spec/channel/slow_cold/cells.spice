* The cells of bench channel
* sink_array, extracted by Magic
.subckt sink_array b0 b1 b2 b3 b4 b5 on dumpon vbn vcn xn dump vss
* source_array, extracted by Magic
.subckt source_array b0n b1n b2n b3n b4n b5n e0n e1n e2n onn dumpn vbp vcp xp dump vdd
* bias
.subckt bias ibias dvdd vbn vbp vcp vrefn vrefp pok pokn ibopn ibopp ibchi ibclo irepn irepp vdd vss
* level_up
.subckt level_up in out outb hold dvdd vdd vss
* opamp_pin
.subckt opamp_pin inp inn out ibias vdd vss
* opamp_nin
.subckt opamp_nin inp inn out ibias vdd vss
* ladder
.subckt ladder vdd vss thi tlo
* comparator
.subckt comparator inp inn out ibias vdd vss
* level_down
.subckt level_down in out dvdd vdd vss
