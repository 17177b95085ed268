| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VOUT after power-up, mid code | at least 2.45, at most 2.55 | 2.47 | V | slow | 2.47 | 2.53 | met on the schematic |
| output noise, 10 Hz to 100 kHz | at most 150 | 28 | uV | fast | 20.1 | 28 | met on the schematic |
| output noise, 10 Hz to 100 kHz (stretch) | at most 20 | 28 | uV | fast | 20.1 | 28 | missed on the schematic (stretch) |
| model against the transistors | at most 3 |  | mV |  |  |  | not measured |
| VOUT at 0.1 mA | at least 2.45, at most 2.55 | 2.52 | V | fast temp=125 | 2.499 | 2.52 | met on the schematic |
| case lock-out rising | at most 2.65 | 2.512 | V | slow temp=-40 | 2.478 | 2.512 | met on the schematic |
| case lock-out falling | at least 2.1, at most 2.5 | 2.361 | V | slow temp=-40 | 2.331 | 2.361 | met on the schematic |
| case lock-out hysteresis | at least 50 | 146 | mV | tt temp=125 | 146 | 151 | met on the schematic |
| case EN filter falling | at least 2, at most 20 | 8.6 | us | slow temp=-40 | 4.4 | 8.6 | met on the schematic |
| case EN filter rising | at least 2, at most 20 | 8.1 | us | slow temp=-40 | 4.7 | 8.1 | met on the schematic |
| case EN glitch | at least 2.45 | 2.4978 | V | slow temp=-40 | 2.4978 | 2.4995 | met on the schematic |
| case reverse current | at most 10 | 3.15 | mA | fast temp=125 tfall=1e-06 | 0.71 | 3.15 | met on the schematic |
| case reverse leakage | at most 1 | 0.0032 | uA | fast rvin=1 temp=125 | 6.3e-05 | 0.0032 | met on the schematic |
| case open VIN | at most 0.5 | 0.0031 | V | fast rvin=1000000.0 temp=125 | 6.2e-05 | 0.0031 | met on the schematic |
| case brown-out inrush | at most 100 | 61.3 | mA | fast temp=125 vsag=1.0 | 39.1 | 61.3 | met on the schematic |
| case late VREF | at most 100 | 65.9 | mA | fast temp=125 | 41 | 65.9 | met on the schematic |
| case shutdown current | at most 1 | 0.0053 | uA | fast | 0.0009 | 0.0053 | met on the schematic |
