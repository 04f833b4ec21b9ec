| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Fine LSB, the ring's period over 18, extracted ring loaded by its latches | at most 50 | 29.674 | ps | sf temp=85 | 29.652 | 29.674 | met on the schematic |
| Fine LSB at typical (stretch goal), extracted ring | at most 30 | 29.652 | ps | sf | 29.652 | 29.652 | met on the schematic (stretch) |
| From enable to the ring running in its fundamental mode, stepping through all 18 states in order | at most 3 | 0.79801 | ns | sf temp=85 | 0.79261 | 0.79801 | met on the schematic |
| Untrimmed worst-case DNL magnitude from stage delays, 20 fixed-seed mismatch runs of the extracted ring | at most 0.8 | 0.37566 | LSB | sf sample 1 | 0.15865 | 0.37566 | met on the schematic |
| Distance from each Johnson change zone to the logic's nearest switch point, as the bank latches see it | at least 1.5 | 2.5569 | states | sf temp=-40 | 2.5569 | 2.7685 | met on the schematic |
| Coarse margin over the fixed-seed mismatch samples | at least 1.5 | -0.94337 | states | sf sample 9 | -0.94337 | 2.6436 | missed on the schematic |
