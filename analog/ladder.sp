* ladder: window thresholds at 5/14, 7/14 and 9/14 of vdd

.subckt ladder vlo vmid vhi vdd vss
* unit 6 kOhm: 14 units = 84 kOhm, 8.3 uA at 0.7 V (budget <= 10 uA)
R1 vdd vhi {30k*rscale}
R2 vhi vmid {12k*rscale}
R3 vmid vlo {12k*rscale}
R4 vlo vss {30k*rscale}
Cw1 vhi 0 {cwire}
Cw2 vmid 0 {cwire}
Cw3 vlo 0 {cwire}
.ends ladder
