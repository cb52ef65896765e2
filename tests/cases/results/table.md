| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| energy per bit from vcc and vdd, clock buffers included, transistor lane | at most 20 | 17.9 | pJ/bit | typical | 17.9 | 17.9 | met on the schematic |
| clock edge of one half to the other half's mux output, through its select, worst edge | at most 100 | 53.4 | ps | slow | 33.0 | 53.4 | met on the schematic |
| trim range, the smaller of its two sides, input-referred, least of the four comparators | at least 40 | 52.0 | mV | slow sample 2 | 52.0 | 61.0 | met on the schematic |
