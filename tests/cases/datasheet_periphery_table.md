| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least of the reference's IOUT outputs, each sinking into 1.65 V, EN high, settled | at least 0.65 | 0.83773 | uA | tt, 3sigma of 40 samples | 0.83773 | 0.91152 | met |
| from EN crossing VDD/2 on its rise, after an operating point with EN low, until every IOUT stays within 5 % of its final value | at most 2 | 0.79446 | us | tt sample 9 | 0.78487 | 0.79446 | met |
| EN tied high, VDD ramped from 0 to 3.3 V in 10 us: from VDD crossing 3.0 V until every IOUT stays within 5 % of its final value | at most 2 | 0 | us | tt sample 1 | 0 | 0 | met |
| least of the reference's IOUT outputs, each sinking into 1.65 V, EN high, settled; 40 samples at ss, ff and the two pairings | at least 0.65 | 0.68981 | uA | ff_highrc, 3sigma of 40 samples | 0.68981 | 1.1293 | met |
| from EN crossing VDD/2 on its rise, after an operating point with EN low, until every IOUT stays within 5 % of its final value; 40 samples at ss, ff and the two pairings | at most 2 | 0.85195 | us | ss sample 9 | 0.72782 | 0.85195 | met |
| EN tied high, VDD ramped from 0 to 3.3 V in 10 us: from VDD crossing 3.0 V until every IOUT stays within 5 % of its final value; 40 samples at ss, ff and the two pairings | at most 2 | 0 | us | ss sample 1 | 0 | 0 | met |
