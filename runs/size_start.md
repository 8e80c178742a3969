Report of `odela size fia-comparator --spec specs/comparator.toml --trials 0 --seed 7 --jobs 6` at commit a82c37e, written as build/fia/size_report.md and copied here unchanged below this line (attempt 4 of runs/size_attempts.md, rerun after the start took the committed sizing itself rather than its snapped point).

# Sizing of fia_comparator on the hand model

Written by `odela size fia-comparator --spec specs/comparator.toml --trials 0 --seed 7` on the tables in build/lut. The start took 107 hand-model evaluations and the front 284, each evaluation 5 transients of the hand model (tt at 0.6 V, ss_1v08 at 0.6 V, ff_1v32 at 0.6 V, ss_1v08 at 0.3 V, sf at 0.3 V).

The start meets every model target. Its model noise is 293.5 uV against 340.3 uV for the committed design.

## 1 Figures

The table below gives the hand model's figure of each row at the worst of its corners, with the target that the start is held to (the limit tightened by model_margin), beside the figures measured on the extracted layouts.

| Row | Corners | Limit | Model target | Committed, model | Start, model | Committed, extracted | Start, extracted |
|---|---|---|---|---|---|---|---|
| noise (uV) | tt, ss_1v08, ff_1v32 | at most 450 | - | 340.3 | 293.5 | 217.7 | 157.3 |
| delay (ns) | ss_1v08 | at most 5 | 2.41 | 2.408 | 2.41 | 4.748 | 4.912 |
| energy (pJ) | ff_1v32 | at most 1 | 0.75 | 0.679 | 0.6964 | 0.7589 | 0.7749 |
| area (um2) | layout | at most 600 | 600 | 597.8 | 599.8 | 593.4 | 599.8 |
| sense | tt, ss_1v08 | at least 1 | 1 | 1 | 1 | 1 | 1 |
| offset_sigma (mV) | tt | at most 6 | 4.7 | 3.75 | 3.096 | - | - |
| floor gain_int | ss_1v08 0.3 V, sf 0.3 V | min 4.5 | 4.5 | 6.827 | 7.827 | - | - |

The extracted figures come from `signoff extract` and one run of the tran and short noise benches at tt, ss_1v08, ff_1v32 in build/fia/check. The area is the bounding box of the drawn GDS, and the short noise bench has a standard error of about 15%.

## 2 Variables

The table below gives each sizing variable with its range.

| Variable | Members | Field | Range | Committed | Start |
|---|---|---|---|---|---|
| fia_p_w | MP1A MP1B MP2A MP2B | w | 5 to 16 | 10 | 12.44 |
| fia_n_w | MN1A MN1B MN2A MN2B | w | 2 to 8 | 4 | 6.79 |
| fia_p_l | MP1A MP1B MP2A MP2B | l | 0.35 to 0.5 | 0.35 | 0.35 |
| fia_n_l | MN1A MN1B MN2A MN2B | l | 0.35 to 0.5 | 0.35 | 0.35 |
| cres | CRES | side | 7 to 12 | 10 | 10.57 |
| cx | CXP CXN | side | 2 to 3.5 | 2 | 2 |
| cs | CSP CSN | side | 2 to 3.5 | 2 | 2 |
| reset_n_w | MXP MXN | w | 2 to 6 | 4 | 3.75 |
| reset_p_w | MYP MYN | w | 2 to 6 | 4 | 3.985 |
| connect_p_w | MSP | w | 3 to 8 | 6 | 6.245 |
| connect_n_w | MSN | w | 1.5 to 5 | 3 | 3.09 |
| head_w | MH | w | 6 to 14 | 10 | 10.035 |
| head_nf | MH | nf | 2 to 4 | 3 | 3 |
| latch_in_w | MI1 MI2 | w | 4 to 12 | 8 | 7.54 |
| latch_p_w | MLPP MLPN | w | 1.5 to 5 | 3 | 3.305 |
| latch_n_w | MLNP MLNN | w | 0.6 to 2.5 | 1 | 1.465 |
| enable_l | MCK2P MCK2N | l | 0.35 to 1 | 0.55 | 0.61 |
| enable_p_w | MCK3P | w | 1 to 4 | 2 | 2.005 |
| enable_n_w | MCK3N | w | 1 to 4 | 2 | 1.815 |

## 3 Front

NSGA-II on the hand model (24 sizings over 12 generations) gives 24 sizings that no other feasible sizing beats in both noise and energy. They are listed in front.csv and drawn in front.png.
