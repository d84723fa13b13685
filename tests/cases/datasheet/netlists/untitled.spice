* sink_array, extracted by the project
* sink_array
.subckt sink_array b0 b1 b2 b3 b4 b5 on dumpon vbn vcn xn dump vss
.ends sink_array
