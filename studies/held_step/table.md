# Held-state bench: bench.step 10 ps against 20 ps

Written by `studies/held_step/study.py`; the bench is frast.signoff.held.run_all on frast_drvstage's extracted netlist (`/work/runs/heldstudy/frast_drvstage_pex.spice`, kpex, as the CI built it).

* a: as spec.toml says: step 10 ps, hold/lead/bbm/vector 1000/100/50/500 steps.
* b: bench.step = 2e-11, bench.hold_steps = 500, bench.lead_steps = 50, bench.bbm_steps = 25, bench.vector_steps = 250: every duration as in a.
* 900 runs in a, 900 in b (2 VDDIO modes x 5 corners x 3 temperatures x 30 transitions); b is held against a with the spec's resim tolerances: stress and forward bias 0.02 V; delay and slew 5 % or 2 ps; energy 5 % or 5 fJ; leakage and currents 5 % or 5 pA.

## Every run, b against a

The row is the run and figure that uses most of its tolerance (share 1.00 = at the limit).

| figure | compared | a (10 ps) | b (20 ps) | b - a | allowed | share of tolerance | misses | where (worst) |
|---|---|---|---|---|---|---|---|---|
| stress maximum (V) | 280800 | 0.6039 | 0.5399 | -0.064 | 0.02 | 3.20 | 810 | 2.4V mos_fs -40C PU>Z0, MFN_B GB |
| forward bias (V) | 126900 | 0.3282 | 0.2552 | -0.073 | 0.02 | 3.65 | 617 | 2.4V mos_fs -40C PU1>Z0, MN3_0 DB |
| delay (ps) | 360 | 455.7 | 454.7 | -1.03 | 22.8 | 0.05 | 0 | 1.2V mos_ff -40C PU>PD |
| slew (ps) | 360 | 259.1 | 260.7 | +1.63 | 13 | 0.13 | 0 | 1.2V mos_ff -40C Z1>PD |
| IOVDD energy (fJ) | 900 | 75.85 | 75.65 | -0.2 | 5 | 0.04 | 0 | 2.4V mos_ff 27C PU>Z1 |
| IOVDD leakage (pA) | 900 | 2.54e+06 | 2.54e+06 | +0 | 1.27e+05 | 0.00 | 0 | 1.2V mos_ff -40C PD1>PD |
| supply/bias current (pA) | 2700 | 9161 | 9161 | +0 | 458 | 0.00 | 0 | 1.2V mos_ff -40C PD1>PD, V09 |

Failures lists: empty in both 900, non-empty in both 0, empty in one only 0.

## Collected figures (figures.collect), b against a

| figure | compared | a (10 ps) | b (20 ps) | b - a | allowed | share of tolerance | misses | where (worst) |
|---|---|---|---|---|---|---|---|---|
| current (nA) | 72 | 1.149 | 1.149 | +0 | 0.0575 | 0.00 | 0 | current V09 PD 1.2V mos_ss 27C |
| delay (ps) | 48 | 571.2 | 570.5 | -0.7 | 28.6 | 0.02 | 0 | delay Z1>PD 1.2V mos_tt 27C |
| energy (pJ) | 48 | 0.1539 | 0.1538 | -0.0001 | 0.0077 | 0.01 | 0 | energy PU1>PD 1.2V mos_tt 27C |
| forward (V) | 141 | 0.395 | 0.364 | -0.031 | 0.02 | 1.55 | 3 | forward MN3_0 DB |
| leakage (nA) | 24 | 1446 | 1446 | +0 | 72.3 | 0.00 | 0 | leakage PD 1.2V mos_ss 27C |
| slew (ps) | 48 | 300.7 | 301.9 | +1.2 | 15 | 0.08 | 0 | slew PU>PD 1.2V mos_tt 27C |
| stress (V) | 312 | 1.295 | 1.28 | -0.015 | 0.02 | 0.75 | 0 | stress MD4R_0 GB |

Keys in one variant only: none; 693 figures in a, 693 in b.

Collected stress and forward figures beyond 0.02 V:
* forward MN3_0 DB: a 0.395 V, b 0.364 V
* forward MN3_1 DB: a 0.395 V, b 0.365 V
* forward MN3_2 DB: a 0.395 V, b 0.365 V

Verdicts against stress.limit / stress.forward_limit that 20 ps changes: 2:
* forward MFP_B DB: a 0.303 V, b 0.292 V (limit 0.3 V)
* forward MRP_B DB: a 0.303 V, b 0.292 V (limit 0.3 V)

## The worst two again at 5 ps (every count doubled): is 10 ps converged there?

| figure | where | a (10 ps) | b (20 ps) | c (5 ps) | a - c | b - c |
|---|---|---|---|---|---|---|
| stress (V) | 2.4V mos_fs -40C PU>Z0, MFN_B GB | 0.6039 | 0.5399 | 0.6061 | -0.0022 | -0.0662 |
| forward (V) | 2.4V mos_fs -40C PU1>Z0, MN3_0 DB | 0.3282 | 0.2552 | 0.3357 | -0.0075 | -0.0806 |

## CPU per run (user + system of the ngspice children, s: mean / median / min / max)

| variant | runs | op-hint run | transient | both | op-hint share | CPU total | wall |
|---|---|---|---|---|---|---|---|
| a (10 ps) | 900 | 0.60 / 0.59 / 0.33 / 0.91 | 2.93 / 2.99 / 1.67 / 3.84 | 3.53 / 3.59 / 2.08 / 4.45 | 16.9 % | 53.0 min | 19.5 min (3 jobs) |
| b (20 ps) | 900 | 0.58 / 0.57 / 0.32 / 0.98 | 1.68 / 1.72 / 0.99 / 2.26 | 2.25 / 2.29 / 1.32 / 3.13 | 25.6 % | 33.8 min | 12.3 min (3 jobs) |

b takes 64 % of a's CPU per run.

## Operating-point hint decks

Each run's op_hint.spice with every PWL source reduced to its t = 0 value (DC) and the title comment (which names the transition) dropped; runs whose reduced decks are the same content share one operating point.

| variant | decks | distinct | (PVT point, start state) pairs | runs per distinct deck | distinct decks whose runs all got the same .nodeset lines |
|---|---|---|---|---|---|
| a | 900 | 180 | 180 | [5] | 180 |
| b | 900 | 180 | 180 | [5] | 180 |

Op-hint decks byte-identical between a and b (the tran line is not in them; the PWL times are durations): 900 of 900.
