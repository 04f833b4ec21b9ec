| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Fine LSB, the ring's period over 18, extracted ring loaded by its latches | at most 50 | 17.326 | ps | ff temp=85 | 16.24 | 17.326 | met on the schematic |
| Fine LSB at typical (stretch goal), extracted ring | at most 30 | 16.24 | ps | ff | 16.24 | 16.24 | met on the schematic (stretch) |
| From enable to the ring running in its fundamental mode, stepping through all 18 states in order | at most 3 | 0.4696 | ns | ff temp=85 | 0.43744 | 0.4696 | met on the schematic |
| Untrimmed worst-case DNL magnitude from stage delays, 20 fixed-seed mismatch runs of the extracted ring | at most 0.8 |  | LSB |  |  |  | not measured |
| Distance from each Johnson change zone to the logic's nearest switch point, as the bank latches see it | at least 1.5 | 2.1143 | states | ff temp=85 | 2.1143 | 2.159 | met on the schematic |
| Coarse margin over the fixed-seed mismatch samples | at least 1.5 |  | states |  |  |  | not measured |
