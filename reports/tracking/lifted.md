# Tracking attempt T-2: lifted

## 1. Attempt

As T-1, with the bias core's M1 and its ladder lifted by a follower to the input pairs'
source voltage, so that M1 runs at their VSB as well as at their gm/ID. The follower adds
a fourth leg to the core.

## 2. Result

The table below gives rho at VCM from run Z2, section 6 of reports/cutoff-study.md at
commit 98f5721.

| Code | Least, tables | Greatest, tables | Least, simulated | Greatest, simulated |
|---|---|---|---|---|
| 0 | 0.9679 | 1.0423 | 0.9965 | 1.0606 |
| 31 | 0.9724 | 1.0336 | 1.0079 | 1.1045 |

rho departs up to 4.23 % in the tables, further than T-1, and misses the 2 % rule.
