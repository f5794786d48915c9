# flf3 layout

This datasheet describes the layout of flf3 that `make layout` draws. Every figure below comes from run L9, `signoff run signoff/flf3.toml` at commit 4f6a97a, and from the floorplan and rule check of the same build. `python3 -m errflf.report.flf3_layout build/signoff/flf3 --run L9 --commit 4f6a97a` writes this file and its picture from that run.

## 1. Design

The top cell places its own subcells, three ota_do, two ota_se, bias, vcm, precharge, the series resistors zeros and the MiM array mim_cc, each with its own guard rings. The lower row faces one routing channel with its top edge, and the upper row is mirrored to face it with its bottom edge. Every port of a subcell lies on that edge. Signals run as metal1 tracks along the channel and drop to the ports on metal2. The array stands at the right with its plates routed inside it, and its three ports reach the channel around its top and bottom edges. A supply ring of metal4 (VSS) under metal5 (VDD) encloses the block, with a strap of each along the channel and beside the array. IN, LP, BP and HP are pinned on the left edge, EN_BIAS, EN_FILT and TRIM[4:0] on the bottom edge, VDD and VSS on the ring.

![flf3 layout](flf3-layout.png)

## 2. Floorplan

The floorplanner computes the box from the built subcells' sizes before Magic runs, and refuses a box over 70,000 um2. The table below gives each instance's place, x and y being the lower-left corner of its box in um.

| Instance | Cell | x | y | Mirrored |
|---|---|---:|---:|---|
| XOTA_in | ota_se | 11.90 | 3.50 | no |
| XOTA_0 | ota_se | 122.12 | 3.50 | no |
| XOTA_1 | ota_do | 232.34 | 3.50 | no |
| XOTA_2 | ota_do | 11.90 | 64.33 | yes |
| XOTA_3 | ota_do | 123.56 | 64.33 | yes |
| Xbias | bias | 249.92 | 64.33 | yes |
| Xvcm | vcm | 337.08 | 64.33 | yes |
| Xprecharge | precharge | 345.18 | 64.33 | yes |
| Xzeros | zeros | 364.14 | 64.33 | yes |
| Xcaps | mim_cc | 403.62 | 8.00 | no |

## 3. Subcells

The table below gives each subcell's box as built, and how many the block holds.

| Cell | Width (um) | Height (um) | Area (um2) | Count |
|---|---:|---:|---:|---:|
| ota_se | 108.22 | 46.83 | 5,067 | 2 |
| ota_do | 108.76 | 27.11 | 2,949 | 3 |
| bias | 85.16 | 40.34 | 3,435 | 1 |
| vcm | 6.10 | 49.15 | 300 | 1 |
| precharge | 16.96 | 42.63 | 723 | 1 |
| zeros | 29.58 | 25.87 | 765 | 1 |
| mim_cc | 157.56 | 107.60 | 16,953 | 1 |

The subcells' boxes sum to 41,158 um2, 59% of the block's box.

## 4. Area

The table below sets the block's area against the plan and against the specification's area row.

| Figure | Value (um2) | Bound (um2) | Margin |
|---|---:|---:|---:|
| box of the floorplan, 564.68 x 123.60 um | 69,794 | 70,000 | 0.3% |
| flf3.area_um2 of the run | 69,794 | 80,000 | 12.8% |

## 5. Sign-off items

The table below gives the layout items of run L9.

| Item | Verdict | Detail |
|---|---|---|
| drc | pass | no violation |
| lvs | pass | 605 devices and 13 ports match |
| pex | pass | 3852 fF and 0 resistors of wiring in build/signoff/flf3/netlists/flf3.spice |

The extracted wiring capacitance of the block is 3,852 fF.

## 6. Guard rings

The guard-ring rule check ran on the GDS of the same build, as the document Guard-ring rule check describes in section 1. It found 30 rings enclosing 382 MOS gates, every ring one closed and contacted loop tied to its rail and declared by its cell's writer, and it passed.

The fault ring_gap of signoff/flf3.toml opens a 1 um gap in the top side of the first guard ring of ota_do, so that each of the three ota_do of flf3 has an open ring, and rebuilds the layout. In run L9 the fault was caught, the command exited with 1 and printed 'FAIL not one closed loop'.
