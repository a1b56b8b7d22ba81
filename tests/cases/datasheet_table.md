| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| read SNM of the beta-1.0 cell at the corner's 3.3 V: side of the largest square nested in each lobe of the butterfly, the smaller lobe; wordline and both bitlines at VDD | at least 200 | 346.02 | mV | ff, 3sigma of 40 samples | 346.02 | 437.68 | met |
| drawn area of the beta-1.0 bitcell | at most 90 | 22.853 | um2 | the bounding box of grotile_bitcell_b10 | 22.853 | 22.853 | met |
| wrong bits in the walking ones pattern, 16 write cycles then 16 read cycles, transistor level, extracted 16x16 beta-1.0 array | at most 0 | 0 | bits | ss | 0 | 0 | met |
| read SNM of the beta-1.0 cell below that of the beta-2.0 cell, as a share of the latter | at most 20 | 36.282 | % | ff | 35.673 | 36.282 | missed (stretch) |
