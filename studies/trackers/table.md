# How many frast_casbias the driving stage needs

Written from `python3 studies/trackers/study.py <the stage's extracted netlist> 1 4 7` on the stage with
paths a, b, c = 15, 3, 2 and hold MIMs x 7 on one frast_casbias (the stage before it had four), at
2.4 V mos_fs 125 C, 2.4 V mos_ss -40 C, 2.4 V mos_ff -40 C and 1.2 V mos_ss -40 C, every held-state
transition at both loads and the data pattern.

| trackers' devices | largest pair (V) | gate oxide over the limit | largest forward bias (V) | stated-load slew PD>PU / PU>PD at mos_fs (ps) |
|---|---|---|---|---|
| x 1 | MP3_a DS 1.405 | MN3_a/b/c GS and GB 1.405 (and MFN, MHN, MRN, MRN2 GD/GS 1.40) | MRN_T DB 0.618 | 1242 / 754 |
| x 4 | MP3_a DS 1.347 | none | MRN_T DB 0.430 | 1280 / 769 |
| x 7 | MP3_a DS 1.323 | none | MRN_T DB 0.374 | 1308 / 785 |

Why: the hold MIMs the derivation asks for (x 7 of one frast_casbias's) keep GN3 where it was when
the stage pulls PAD down fast at the light load, and one tracker's MHN drains them too slowly: GN3
stays 1.40 V above PAD, across MN3's gate oxide and the trackers' own.  Four frast_casbias in
parallel drain it in time; the stage places four (paths.toml [tracker] casbias, derive.py CASBIAS), and
the derivation then runs with their devices x 4, which slows the typical rise enough that it takes
a + b = 19 (a, b, c = 17, 2, 4) and hold MIMs x 8.  Seven would take the last pair (MP3 D-S) to
within 3 mV of the limit, at 80 um more of width.
