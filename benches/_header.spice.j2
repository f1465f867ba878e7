* nazap bench {{ bench }} -- block {{ block }} ({{ view }} view), corner {{ corner }}
* rendered by nazap from benches/; run alone with: ngspice -b deck.spice
.include {{ model_lib }}
.include {{ dut }}
.temp {{ temp_C }}
