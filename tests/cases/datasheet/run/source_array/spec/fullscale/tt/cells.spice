* The cells of bench fullscale
* source_array, extracted by Magic
.subckt source_array b0n b1n b2n b3n b4n b5n e0n e1n e2n onn dumpn vbp vcp xp dump vdd
