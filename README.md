# ILFQ: injection-locked frequency quadrupler in IHP SG13G2

The ILFQ is a hard macro that multiplies a 2.5 to 3.0 GHz tone by four, giving a 10 to 12 GHz
differential LO for a multiband transceiver. An npn13G2 LC oscillator is injection locked by a class-C
npn13G2 injector that puts one current pulse per tone period into OUTP. A frequency-tracking loop keeps
the oscillator's free-running frequency on four times the tone. Its gate-driven sampling phase detector
steers a replica of the injector's pulse by the output phase, a light RC filter follows, and a
five-transistor OTA charges the loop capacitor on the varactor control. A 4-bit capacitor bank, set by
a tester trim, puts each band near mid-rail of the control. The PD, the loop filter and the OTA are
drawn and extracted, and every row simulates them from their extraction. The VCO, the injector and the
bias cell are schematic.

```
 INJ --+--> lag RC (wRC 1.56) --> injector npn (Nx 8) --220 fF--> OUTP     VCO: npn13G2 pair (Nx 4),
       |                                                                  coil (Q 12), 4-bit cmim bank,
       +--> lag RC (wRC 0.42) --> replica npn --> steering switches <--   nMOS varactors on VCTRL
                                                  |  (gates AC-coupled from OUTP/OUTN)
                                                  v  VDP, VDN (2.4 kohm loads)
                                      LPF (2 x 100 ohm/10 fF) --> OTA (gm 5.2 mS) --> VCTRL --> varactors
                                                                  R_Z 70 ohm + C_L 30 pF   --> 5 kohm --> VTEST
 IBIAS --> ilfq_bias: nMOS/pMOS mirrors, npn13G2 VBE reference (VBB) --> every block

 drawn and extracted: ilfq_pd (from INJ to VDP, VDN), ilfq_lpf, ilfq_ota (to VCTRL and VTEST)
 schematic: ilfq_vco, ilfq_inj, ilfq_bias
```

## Status and results

The circuit is the reworked one: MOS varactors, an injector that no longer saturates, a PD without a
keep-alive current, a light filter, the loop's polarity set so that it locks at the injection's
in-phase point, and a 30 pF loop capacitor. A behavioural model of the lock and the tracking loop
(`ilfq/model.py`) takes its parameters from block runs at each corner and band in the same sign-off.
The datasheet, `doc/datasheet.rst`, gives every row with its margin, the plots and the output's
lines at k f_inj.

Every figure below comes from the CI run on a clean clone of this version, at 10, 11 and 12 GHz where the
row has bands. Those runs simulate the PD, the filter and the OTA from their extracted layout and the
VCO, the injector and the bias cell from schematic, so signoff reports each row as met on the schematic.
Model rows come from the model, with its block runs made in that CI run.

| Row | tt | slow | fast | Limit |
|---|---|---|---|---|
| lock_typical: drift, 11 GHz, table code, control from mid-rail | 0.16 deg | | | at most 5 deg |
| lock_drift: drift over the last 20 of 100 cycles after trim | 0.30 / 0.93 / 1.52 deg | 1.97 / 3.41 / 4.73 deg | 0.37 / 0.32 / 0.29 deg | at most 5 deg |
| spur at f_out +- f_inj, same runs | -41.9 / -44.4 / -47.4 dBc | -42.3 / -45.3 / -47.0 dBc | -40.3 / -41.2 / -43.4 dBc | at most -30 dBc (stretch -36, met) |
| vctrl_trimmed | 51.2 / 49.9 / 47.7 % | 50.4 / 49.0 / 49.0 % | 51.7 / 49.5 / 53.4 % | 20 to 80 % of VDD |
| output_swing, zero to peak | 428 / 482 / 550 mV | 373 / 423 / 486 mV | 464 / 517 / 554 mV | at least 300 mV |
| hbt_vce, largest over the run | 1.21 / 1.22 / 1.26 V | 1.20 / 1.21 / 1.26 V | 1.27 / 1.27 / 1.27 V | at most 1.5 V |
| power | 8.01 / 8.02 / 8.03 mW | | | at most 15 mW at tt |
| lock_mismatch, 5 samples at 11 GHz | 0.084 to 0.216 deg | | | at most 5 deg |
| spur_mismatch, same samples | -42.7 to -42.1 dBc | | | at most -30 dBc |
| startup, code 0 / 15 | 4.1 / 5.8 ns | 3.9 / 8.7 ns | 3.7 / 4.6 ns | at most 10 ns |
| hbt_vce_tone_off (the project's own row), code 0 / 15 | 1.26 / 1.20 V | 1.33 / 1.14 V | 1.26 / 1.26 V | at most 1.5 V |
| pull_in (model), slowest of 4 starts from the rest | not locked | not locked | not locked | at most 200 ns (missed) |
| phase_noise at 1 MHz (model, estimate from .noise) | -127.6 dBc/Hz | -127.6 dBc/Hz | -127.5 dBc/Hz | at most -125 dBc/Hz |
| ftl_stability, phase margin in lock (model) | 33.2 / 29.3 / 26.9 deg | 30.4 / 25.4 / 23.2 deg | 41.2 / 38.8 / 36.0 deg | at least 45 deg (missed) |
| model_agreement, lock range, 11 GHz, control held | 8.5 % | | | at most 20 % |
| lock_range_stretch, transistors, 11 GHz (stretch) | 0.220 % | | | at least 2 % (missed) |

The drawn cells' own rows, from their extraction in the same CI run:

| Cell | DRC, LVS | Size | Wiring | Row | tt | slow | fast |
|---|---|---|---|---|---|---|---|
| ilfq_pd | clean, match | 69.0 x 107.1 um | 440 fF | pd_null_error, 11 GHz (within +-15 deg) | +3.3 deg | +0.3 deg | +7.5 deg |
| ilfq_lpf | clean, match | 24.1 x 10.6 um | 15 fF | lpf_pole, each path (at least 3 GHz) | 43.0 GHz | 37.3 GHz | 50.3 GHz |
| ilfq_ota | clean, match | 144.8 x 173.2 um | 141 fF | ota_mirror_pole (at least 3 GHz) | 3.52 GHz | 3.51 GHz | 3.56 GHz |

The planted layout fault, the OTA pair's gates swapped where the input buses cross, is caught by LVS.

Three figures per cell are 10 / 11 / 12 GHz. Not met or not caught, each in `signoff/pending` with its
reason:

- the model's pull_in: from the loop's rest 1 or 2 of its 4 starts lock within 400 ns at every point;
- the model's ftl_stability;
- the model's two faults, the crossed PD aimed at pull_in and R_Z shorted aimed at ftl_stability, which
  cannot be caught while their rows are missed without them;
- the two faults aimed at lock_typical, which it does not catch.

The design point for pull-in from the rest, worked on the model (`make design-point`,
`records/design_point.txt`), needs the PD's output pole at 2 GHz or above, R_Z stepping with B3, C_L at
60 pF and the offset trim; with those all six starts of every corner and band lock within 83 to 97 ns
and the margin is 57 to 61 degrees in lock. It is not yet built on transistors. The PD's offset trim
(O4..O0) is built, drawn and in every row at code 16; the tester's step for it is written and tested
but the lock bench does not run it yet. The lock range with the control held is 0.220 % at tt
(lockrange bench, CI) and 0.210 to 0.221 % at fast (records/lockrange_fast.txt).

Pull-in from the loop's own rest on transistors is recorded outside CI in `records/pull_in.txt`
(schematic, the cells before the offset trim): tt locks from 4 % either side at 10, 11 and 12 GHz within
44 to 154 ns, slow at 10 and 11 GHz, and fast from three of four starts; two points found no rest. With
the PD outputs crossed the starts from above do not lock but those from below do. The model from the
same rests (`records/model_pull_in.txt`) agrees on lock or not at 13 of 20 starts and is not yet within
30 % on time. The other records are:

- the PD and OTA offset on the extracted cells;
- trim under mismatch at slow and fast (every sample locks);
- the PD null at slow and fast;
- the PD's offset trim at tt, slow and fast, over temperature and supply, and under mismatch;
- trim and lock between the band centres;
- the lock range at fast;
- the crossed corners.

These records are schematic, except the offset and the lock range at fast, which ran on the extracted
PD, filter and OTA. The design notes in `doc/design_notes.rst` explain them.

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind (ngspice 45, KLayout, the IHP SG13G2 kit
in `$PDK_ROOT`, and the `signoff` tool on PATH; the Python packages, gdstk among them, are installed by
the commands):

| Command | What it does |
|---|---|
| `make lock` | the main job: the drawn cells built and extracted, then trim and lock at 11 GHz at the typical corner on them, printing the code, VTEST, drift, spur, swing and power, and writing `build/lock/spectrum.png` |
| `make test` | the tests: the measurement and procedure tests, then the drawn cells built and extracted, `signoff run` on each drawn cell's configuration and on `signoff/ilfq.toml` |

`.ci/run` calls `make test` and then prints `signoff/pending`. The project needs the `signoff` tool
for its sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed stands in `signoff/pending`.

Other targets, none of them part of CI:

| Target | What it runs | Record |
|---|---|---|
| `make budget` | the pull-in budget from block runs at tt, slow and fast, at 10 and 12 GHz | `records/budget.txt` |
| `make pull-in` | the whole circuit from 4 % above and below 4 f_inj at every corner and band, and at tt with the PD outputs crossed | `records/pull_in.txt` |
| `make sweeps` | trim under mismatch at slow and fast, lockrange at fast, lock at 10.5 and 11.5 GHz, PD null at slow and fast at 2.5 and 3.0 GHz, the PD's offset trim | `records/*.txt` |
| `make gds` | the drawn PD, filter and OTA into `build/gds/` (the sign-off builds them too) | |
| `make extract` | their netlists into `build/extracted/`, through `signoff extract` | |
| `make offset-extracted` | the PD and OTA offset from 30 mismatch samples on the extracted cells, at tt | `records/offset_extracted.txt` |
| `make layout-png` | the pictures of the drawn cells | `doc/layout_*.png` |
| `make crossed-corners` | each block's shortest bench at slow-hot, fast-cold, and passives crossed against the MOS corner | `records/crossed_corners.txt` |
| `make tables` | the device tables in `tables/` (generated, committed with their generator `ilfq/tables.py`) | |
| `make pd-null`, `make vco-tune` | the PD and VCO block benches at tt | |
| `make model` | the model at one corner and band (CORNER, FOUT_GHZ) on the drawn cells, with every figure it works out | |
| `make model-pull-in` | the model from the starts of the transistor pull-in record, side by side with it | `records/model_pull_in.txt` |
| `make plots` | the datasheet's plots; the spur plot reads the sign-off run that `make test` leaves in `build/signoff/ilfq` | `doc/plot_*.png`, `records/output_lines.txt` |

Each record begins with the command that made it.

## Ports

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V, ground |
| INJ | input | tone, 2.5 to 3.0 GHz, 0 dBm available from 50 ohm, AC-coupled inside, present from power-up |
| IBIAS | input | 100 uA reference current |
| OUTP, OUTN | output | 10 to 12 GHz differential LO |
| B3..B0 | input | band code, static CMOS levels, B3 is the MSB; each code step adds capacitance |
| O4..O0 | input | PD offset trim, static CMOS levels, O4 is the MSB; each code step raises VDN - VDP by about 1.3 mV, and code 16 is the middle |
| VTEST | output | VCTRL through 5 kohm, read by the tester |

## Trim

The tester sets the tone, closes the loop and first checks from the output that it is locked (drift
under 5 degrees over the last 20 tone cycles). A locked code's VTEST is read once it has settled (less
than 2 mV of change over 5 ns) and the code steps towards mid-rail until VTEST crosses it; the nearer of
the last two locked codes is kept. An unlocked code steps towards the frequency that the output shows,
because far from lock VTEST sits near the OTA's balance point. `benches/bands.inc` holds the starting
code for each band centre at typical (10 GHz: 11, 11 GHz: 6, 12 GHz: 3). VTEST rises with the code.

The second step sets the offset code O4..O0. With the tone detuned far from lock the loop rests where
the OTA carries no current, and the tester reads VTEST there. It reads the rest at code 16 and eight
codes towards the band's locked VTEST, jumps to the code that the two reads say should cross it, and
then steps one code at a time until the rest crosses, keeping the nearer of the last two
(`ilfq.trim.offset_trim`, tests/test_trim.py). One code moves the rest by about A x 1.3 mV, near
13 mV of VTEST. The lock bench does not run this step yet, so every row runs at code 16.

## Files

| Path | Contents |
|---|---|
| `cells/` | the six leaf cells and the top level `ilfq` (wiring only) |
| `models/inductor3.spice` | lumped model of the coil, for the kit's inductor3 device |
| `benches/` | ngspice decks: lock_typ, startup, the block benches, and the band table |
| `ilfq/` | measurements, trim, the deck runner, command benches, the model and its bench, the pull-in budget and sweeps, plots, device tables |
| `layout/` | the layout script of the PD, filter and OTA (gdstk, with the kit's PCells through KLayout), the PNG renderer, and the HBT settings put back on the PD's extraction |
| `signoff/` | the sign-off configurations (the macro, and one for each drawn cell), the locked limits, and the pending list |
| `records/` | results of the make targets that are too long for CI |
| `doc/` | the datasheet, the design review table, the design notes, the datasheet's plots and the pictures of the drawn cells |
| `tests/` | tests of the measurements, the trim, the model, the budget, the band table, the tables and the command benches, and the planted faults (`tests/faults/`) |

## Runtime

The CI run of this version on a clean clone shared the 8 cores with other simulations (the pull-in
record and the model's comparison with it, 4 to 7 ngspice runs at a time), so its times are not the
design's and are given only as read. It took 53.0 minutes of wall time and 203.6 CPU-minutes (user and
system time). Each command bench prints the CPU time of its own ngspice runs:

| Bench | CPU time in that run | Same benches, CI run of the previous version with the machine to itself | Budget |
|---|---|---|---|
| lock | 6.1 to 10.1 CPU-minutes a point, 69.1 for 9 points | 3.0 to 5.0 a point, 34.2 in all | 6 a point, 54 in all |
| model | 3.06 to 3.41 CPU-minutes of ngspice a point | 1.59 to 1.78 a point, 15.3 in all | 2 a point, 18 in all |
| lockrange | 11.2 CPU-minutes | 6.3 | 10 |
| lock_typ, startup, faults, the drawn cells' rows | not recorded per run | not recorded per run | 18 + 6, and the faults |

The model's two faults aim at rows that are missed without them, so signoff does not run them. The
previous version's CI run, with the machine to itself, took 22.0 minutes and about 117 CPU-minutes
against the 100 that CI aims at, which stays listed in `signoff/pending` (lock_bench_cpu).
