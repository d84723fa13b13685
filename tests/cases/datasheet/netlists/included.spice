* The cells of bench channel
* sink_array, extracted by the project
.include "build/extracted/sink_array.spice"
