# Tracking attempt T-2: lifted

## 1. Attempt

As T-1, with the bias core's M1 and its ladder lifted by a follower to the input pairs'
source voltage, so that M1 runs at their VSB as well as at their gm/ID. The follower adds
a fourth leg to the core.

## 2. Result

The table below gives rho at VCM from run Z4, section 6 of reports/cutoff-study.md.

| Code | Least, tables | Greatest, tables | Least, simulated | Greatest, simulated |
|---|---|---|---|---|
| 0 | 0.9639 | 1.0438 | 1.0015 | 1.0717 |
| 31 | 0.9753 | 1.0303 | 1.0186 | 1.1191 |

rho departs up to 4.38 % in the tables, further than T-1, and misses the 2 % rule.
