| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least of the reference's IOUT outputs, each sinking into 1.65 V, EN high, settled | at least 0.65 | 0.88165 | uA | tt, 3sigma of 40 samples | 0.88165 | 0.95776 | met |
| from EN crossing VDD/2 on its rise, after an operating point with EN low, until every IOUT stays within 5 % of its final value | at most 2 | 0.78473 | us | tt sample 9 | 0.77538 | 0.78473 | met |
| EN tied high, VDD ramped from 0 to 3.3 V in 10 us: from VDD crossing 3.0 V until every IOUT stays within 5 % of its final value | at most 2 | 0 | us | tt sample 1 | 0 | 0 | met |
| least of the reference's IOUT outputs, each sinking into 1.65 V, EN high, settled; nominal devices | at least 0.65 | 0.76294 | uA | ff_highrc | 0.76294 | 1.1477 | met |
| from EN crossing VDD/2 on its rise, after an operating point with EN low, until every IOUT stays within 5 % of its final value; nominal devices | at most 2 | 0.83515 | us | ss | 0.72133 | 0.83515 | met |
| EN tied high, VDD ramped from 0 to 3.3 V in 10 us: from VDD crossing 3.0 V until every IOUT stays within 5 % of its final value; nominal devices | at most 2 | 0 | us | ss | 0 | 0 | met |
