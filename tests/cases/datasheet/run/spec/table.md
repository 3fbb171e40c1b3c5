| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transimpedance at 10 MHz | at least 60 | 63.5 | dBOhm | tt | 63.5 | 66.25 | met on the schematic |
| eye margin, PRBS7 | at least 10 | 20.25 | mV | ss_hot | 20.25 | 30.5 | met on the schematic |
| THD at 100 uA pp | at most -30 | -55.25 | dBc | ss_hot | -60.5 | -55.25 | met on the schematic |
| offset, \|mean\| + 3 sigma | at least -10, at most 10 | 8.75 | mV | ss_hot, 3sigma of 3 samples | -3.5 | 8.75 | met on the schematic |
| bias start-up time | at most 10 | 0.75 | us | ss_hot | 0.5 | 0.75 | met on the schematic |
| model bandwidth against the transistors' | at most 10 | 0.875 | % | tt | 0.25 | 0.875 | met on the schematic |
| bandwidth with 0.75 pF on iin | at least 250 | 290.5 | MHz | ss_hot cpad=0.75p | 290.5 | 370.5 | met on the schematic |
| output common mode | at least 1 | 1.25 | V | ss_hot | 1.25 | 1.625 | met on the schematic |
| output common mode | at most 2 | 1.625 | V | tt | 1.25 | 1.625 | met on the schematic |
| vdd current with en low | at most 5 | 0.19 | uA | tt | 0.11 | 0.19 | met on the schematic |
| fixed mode: en high to PRBS7 decided right | at most 5 | 0.52 | us | ss_hot | 0.47 | 0.52 | met on the schematic |
| adaptive mode: en high to PRBS7 decided right | at most 20 | 0.41 | us | ss_hot | 0.35 | 0.41 | met on the schematic |
| supply power in adaptive mode over fixed mode | at most 0.5 | 0.097 | mW | tt | 0.097 | 0.097 | met on the schematic |
| adaptive mode, 0 to 24 uA PRBS7, eye margin | at least 10 | 12.5 | mV | ss_hot | 12.5 | 18.4 | met on the schematic |
| adaptive mode, 0 to 400 uA PRBS7, eye margin | at least 10 | 205.9 | mV | ss_hot | 205.9 | 311 | met on the schematic |
