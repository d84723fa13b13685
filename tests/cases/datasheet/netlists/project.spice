* The cells of bench channel
* sink_array, extracted by the project
* sink_array
.subckt sink_array_unit d g s b
.ends sink_array_unit
.subckt sink_array b0 b1 b2 b3 b4 b5 on dumpon vbn vcn xn dump vss
.ends sink_array
* source_array, extracted by Magic
.subckt source_array b0n b1n b2n b3n b4n b5n e0n e1n e2n onn dumpn vbp vcp xp dump vdd
.ends source_array
* bias
.subckt bias ibias dvdd vbn vbp vcp vrefn vrefp pok pokn ibopn ibopp ibchi ibclo irepn irepp vdd vss
.ends bias
