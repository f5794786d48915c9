# Tracking attempt T-3: ratio

## 1. Attempt

M1 is lifted as in T-2, and Rs keeps the bias ladder's own ratio at every code, so that
geometry alone sets rho.

## 2. Result

The table below gives rho at VCM from run Z4, section 6 of reports/cutoff-study.md.

| Code | Least, tables | Greatest, tables | Least, simulated | Greatest, simulated |
|---|---|---|---|---|
| 0 | 0.9601 | 1.0210 | 0.9815 | 1.0479 |
| 31 | 1.0223 | 1.0810 | 1.0625 | 1.1692 |

rho departs up to 8.10 % in the tables, the furthest of the three. gm x R of the beta
multiplier is constant only where M1 runs in weak or in strong inversion. Near gm/ID 14
it moves with corner, temperature and code, and Rs, which sets most of ota_se's gm, does
not follow it. Way b, an undegenerated pair near gm/ID 5, puts its sources below ground
at ss, -40 C and has no headroom at 1.8 V.
