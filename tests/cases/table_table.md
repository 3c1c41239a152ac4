| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB cut-off after the trim | at least 230, at most 270 | 275 | kHz | fast_hot temp=27 | 240 | 275 | missed on the schematic |
| THD at 5 uA peak and 50 kHz | at most 2 | 1.9 | % | sf | 0.2 | 1.9 | met on the schematic |
| attenuation at 2 MHz below the DC gain | at least 35 | 42 | dB | fast_hot | 42 | 50 | met on the schematic |
| model against transistors on the trimmed cut-off | at most 3 |  | % |  |  |  | not measured |
| input-referred offset current sigma | at most 200 | 826 | nA | tt, sigma of 30 samples | 826 | 826 | missed on the schematic |
