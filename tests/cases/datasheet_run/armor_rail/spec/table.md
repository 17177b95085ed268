| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VOUT after power-up, mid code | at least 2.45, at most 2.55 | 2.47 | V | slow | 2.47 | 2.53 | met on the schematic |
| output noise, 10 Hz to 100 kHz | at most 150 | 28 | uV | fast | 20.1 | 28 | met on the schematic |
| output noise, 10 Hz to 100 kHz (stretch) | at most 20 | 28 | uV | fast | 20.1 | 28 | missed on the schematic (stretch) |
| model against the transistors | at most 3 |  | mV |  |  |  | not measured |
| VOUT at 0.1 mA | at least 2.45, at most 2.55 | 2.52 | V | fast temp=125 | 2.499 | 2.52 | met on the schematic |
