| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 0.6 V output step, both edges, settles within 1 mV of its final value | at most 25 | 31.2 | ns | sf_1v62_125 cload=0.5p fclk=50meg | 12.93 | 31.2 | missed |
| share of mismatch samples that settle within the settling row to within 1 mV of the ideal output | at least 0.95 | 0.9 |  | ss_1v62_m40 cload=0.5p fclk=50meg, mean of 40 samples | 0.9 | 1 | missed |
| layout area of the ring amplifier | at most 2500 | 569.12 | um2 | the bounding box of ringamp | 569.12 | 569.12 | met |
| C_s / C_f against the gain under mismatch, 0.17 % being 1 mV on a 0.6 V step | at most 0.17 | 0.14763 | % | tt cload=0.5p fclk=50meg, 3sigma of 40 samples | -0.15357 | 0.14763 | met (stretch) |
