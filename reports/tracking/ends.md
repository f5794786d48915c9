# Tracking attempt T-1: ends

## 1. Attempt

The Rs ladder of ota_se has a unit and a fixed part of its own. At each end code of the
trim, the sizing solves the bias core and both OTAs over every corner and temperature and
sets Rs where the least and the greatest rho lie equally far from 1. The bit segments
between the ends are the bias ladder's.

## 2. Result

The table below gives rho at VCM from run Z4, section 6 of reports/cutoff-study.md.

| Code | Least, tables | Greatest, tables | Least, simulated | Greatest, simulated |
|---|---|---|---|---|
| 0 | 0.9790 | 1.0420 | 0.9986 | 1.0680 |
| 31 | 0.9802 | 1.0390 | 1.0091 | 1.1187 |

rho departs up to 4.20 % in the tables, the least of the three attempts, so the sizing
takes it. It misses the 2 % rule.
