* Test netlist of the datasheet generator, an input of its runs
.subckt source_array b0n b1n b2n b3n b4n b5n e0n e1n e2n onn dumpn vbp vcp xp dump vdd
.ends
