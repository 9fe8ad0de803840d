Design review
=============

The plan was checked before design work by reading and arithmetic. The table keeps each fault found,
with its failing case, severity, the fix, and the test or run that covers it. DR1 to DR8 come from the
first review, R2-1 to R2-3 from a second one, R3-1 to R3-5 from the review of the revised plan, and
RV1 to RV9 from the review of the first cut's measured figures, R4-1 to R4-5 from the review of the
rest-point revision, C1 to C8 from the review of the drawn-core design, and U1 from the documents'
account of use. "Covered" means the named run exists and was run. Each status says where the covering
work is still to come. Every figure is schematic simulation unless it says that it comes from the extracted PD, filter and OTA; "lock bench" means ``python3 -m ilfq.lock --corner C --fout-ghz F`` run by hand on the
present cells, and "CI" the sign-off run on a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 7 8 30 25 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - DR1
     - serious
     - Fast, 1.26 V: OUTP crests at 1.56 V while a class-C injector sits off with its emitter at VSS,
       above the 1.5 V VCE limit.
     - Injector collector fed from VDD through rppd and coupled to OUTP through cap_cmim, with a
       matching rppd and cmim on OUTN.
     - Built. hbt_vce row (lock bench, every corner) and vce_inj_v printed by the lock, lock_typ and
       startup benches. The largest VCE is the injector's: 1.27 V at fast with the tone on (lock bench,
       fast, 10 to 12 GHz) and 1.26 V with it absent (startup deck, fast).
   * - DR2
     - serious
     - At a 0.85 % lock range the injector's 3rd and 5th harmonic sidebands alone reach -29.4 dBc,
       and the spur terms add as magnitudes.
     - Lock range 0.25 to 0.35 %, with the injector's average current set from IBIAS by a bypassed
       mirror in its emitter.
     - Built (about 340 uA average, 13 x IINJ). f_L with the control held is 0.27 to 0.39 %
       (injector lock bench, tt and slow), below the 0.30 % floor at 12 GHz. Spur -40.2 to -43.8 dBc
       in the lock bench at every corner in CI: the -30 dBc row and the -36 dBc stretch are met. The
       injector's 3rd-harmonic current is about 1.5 x I4, so the spur sits near 5 x f_L rather than
       the plan's 4 x. The model prints each spur term per sideband and adds them as magnitudes
       (-31.6 to -33.3 dBc at the 9 points in CI, a bound 7 to 16 dB above the transistors' spur,
       because the terms do not add in phase). The lockrange bench now holds the control at mid-rail
       and prints the lock range on transistors: 0.215 % at tt, 11 GHz (CI) and 0.210 to 0.221 % at
       fast, 10 to 12 GHz (records/lockrange_fast.txt), below the 0.25 % floor.
   * - DR3
     - serious
     - Slow, 10 GHz: with the crossover tied to the lock range, pull-in from 4 % takes 279 to 559 ns.
     - Crossover set by the proportional path near 130 MHz, integral zero near a quarter of it, LPF
       poles at 600 MHz or above.
     - Partly built: R_Z 70 ohm and C_L 30 pF with an OTA of 5.2 mS. The model's rows run at 3 corners
       x 3 bands in CI (model bench, extracted PD, filter and OTA). From the loop's rest 2 or 3 of the
       4 starts (4 % either side, +-4 sigma of offset) lock within 400 ns at every point, so pull_in is
       missed, and the margin in lock is 23.6 to 41.7 degrees against 45 (design notes, The model). The
       model from the transistor record's starts agrees on lock or not at 14 of 18 (records/
       model_pull_in.txt). On transistors (records/pull_in.txt) tt and slow lock from 4 % either side
       at 10, 11 and 12 GHz (26 to 61 ns); at fast no start locks within 210 ns. Open, and listed
       (pull_in, ftl_stability, pull_in_range).
   * - DR4
     - serious
     - The beat's average at the PD during pull-in is a few mV, comparable with PD and OTA offset, so
       the loop can run to the wrong rail.
     - K_PD of at least 80 mV/rad. PD and OTA devices sized from the kit's mismatch.
     - K_PD is 101 mV/rad at tt (pd-null, with the 0.95 V switch gate bias). Offset 20 mV at 4 sigma
       from 30 seeds (loop-offset), against 2 mV. lock_mismatch and spur_mismatch: 5 of 5 samples lock
       at tt (0.17 degrees at most). Trim and lock under mismatch at 10 GHz (records/trim_mismatch.txt,
       5 seeds each): every sample locks, 1.4 to 2.0 degrees at slow (code 11) and 0.24 to 0.52
       degrees at fast (code 14), spur -39.9 to -43.3 dBc, VCTRL 49.9 to 52.2 %. The model draws 30
       samples at each of its points and starts its pull-in at +-4 sigma of the result (14 to 19 mV on
       the extracted PD, filter and OTA). The offset stays open.
   * - DR5
     - serious
     - Fixed 80 ns trim runs end before the loop settles, and nine lock points exceed the CPU budget.
     - Trim reads VTEST once settled (under 2 mV over 5 ns, at most 150 ns). Per-bench CPU budgets.
     - Built (ilfq/trim.py, tested). Settle runs are 50 ns, run again to 150 ns only when VTEST has
       not settled or the code is within 2 % of lock and not locked yet. Lock bench in CI: 4.8 to 5.7
       CPU-minutes a point at tt and slow, 6.5 to 7.4 at fast where the trim walks two or three codes,
       52.0 in all, against 6 a point and 54 in all. Open at fast.
   * - DR6
     - minor
     - One lag RC moves the PD null by up to 24 degrees of output phase over band and corners.
     - Lag RCs of the same device types in both paths.
     - Built, with an npn13G2 replica of the injector. The replica's wRC is 0.42 against the
       injector's 1.56, because the switches take part of each pulse late. pd-null: null 5.7 degrees
       from the injector's in-phase point at tt; at fast it moves -6.7 degrees (2.75 GHz) and -5.6
       (2.5 GHz) from the typical one, outside the +-5 degree target; slow within it (development
       runs of the loop benches). Recorded sweep (records/pd_null_corners.txt): null error 7.7 and
       1.7 degrees at slow, 14.8 and 4.2 degrees at fast, at 2.5 and 3.0 GHz, all within the
       +-15 degree budget; K_PD 54 mV/rad at fast, 2.5 GHz, against 120. On the extracted PD
       (row pd_null_error of signoff/ilfq_pd.toml, 11 GHz, CI): +3.3, +0.3 and +7.5 degrees at
       tt, slow and fast, within +-15 (design notes, Layout). Not run on the extraction at 2.5 and
       3.0 GHz.
   * - DR7
     - minor
     - Half a code step off mid-rail, a 4 % offset on the far side needs 5.25 % of tuning.
     - Varactor tuning of at least +-5.5 % within the OTA's output range.
     - Met on the VCO bench at the 10 GHz code: -6.6/+7.6 % at tt, -7.3/+6.0 % at slow and
       -6.2/+8.9 % at fast for VCTRL from 20 to 80 % of VDD. Kvco at mid-rail is 45 to 61 %/V.
   * - DR8
     - minor
     - A binary bank over 9.4 to 12.8 GHz has a 2.8 % step at the top code.
     - Step of at most 2.9 % with 1.5 steps of overlap.
     - VCO bench: 2.67 % at the top code at tt (2.88 slow, 2.37 fast), overlap 4.6 to 6.3 steps at
       code 11. vctrl_trimmed at 12 GHz, every corner (lock bench: 49 to 51 %).
   * - R2-1
     - serious
     - At 12 GHz and 4 % offset (a 480 MHz beat), filter poles, sampling delay and the integral path
       lag about 110 degrees, and the proportional path then opposes the injection's pull.
     - Limit total loop lag at the beat to about 60 degrees (poles near 2 GHz).
     - See R3-1: the filter's poles are now near 6.6 GHz, but the PD output pole (344 MHz) leaves
       97 to 102 degrees of lag at 10 GHz. Open, and listed (pull_in_range).
   * - R2-2
     - serious
     - A tone between trim points, such as 2.625 GHz, needs 5.6 to 5.9 % of tuning from either
       neighbouring code.
     - Bands with defined edges and trim centres, narrow enough for one code each.
     - Held for the plan, by reading. The trim works at any tone in range, and the band table holds
       three centres. Trim and lock at tt between the centres (records/lock_between.txt): 10.5 GHz
       locks at code 9 (0.44 degrees, VCTRL 48.6 %) and 11.5 GHz at code 5 (0.86 degrees, 49.1 %).
       Band edges are not built. Listed (band_edges).
   * - R2-3
     - serious
     - With the tone absent, the injector carries no current, and its collector crests near
       1.26 + 0.30 V with the emitter near VSS.
     - Keep the injector's emitter up with the tone off, or lower its collector's swing.
     - Built. Startup deck (tone absent): the injector's VCE is 1.26 V at fast, 1.26 V at tt and
       1.33 V at slow, under the 1.35 V budget. Its emitter stays up with the tone absent (base
       pulled up by a third of VDD - VBB). Row hbt_vce_tone_off.
   * - R3-1
     - serious
     - 12 GHz, slow, 4 % beat: sampling, two 600 MHz filter poles and R_Z against 1 pF lag 138 degrees,
       so K_P cos(phi) is negative and the loop does not pull in.
     - Every pole of the chain at or above about 3 GHz, phi at the 4 % beat at most 65 degrees at
       10 GHz and 76 at 12 GHz, R_Z near 70 ohm.
     - Built in part. The filter sections are 100 ohm and 10 fF (poles near 6.6 GHz with the OTA's
       input) and R_Z is 70 ohm, but the PD output pole is 344 MHz (2.4 kohm loads against about
       195 fF, most of it the OTA's input pair), so phi with sampling is 97 to 102 degrees at 10 GHz
       and 102 to 109 degrees at 12 GHz over tt, slow and fast (loop-ac bench, C_L at 30 pF). Halving the loads
       and the pair put the pole near 1 GHz and phi at 66 to 77 degrees, but halved K_PD, and the
       lock bench then missed lock_drift at five of seven points (design notes, fourth attempt, not
       kept). Open, and listed (pull_in_range).
   * - R3-2
     - serious
     - A five-transistor OTA's gain is 12 to 18, and far from lock VTEST sits 12 to 120 mV from the
       OTA's balance point near mid-rail.
     - A counted as 18; the trim confirms lock from the output and steps towards the output's
       frequency when unlocked.
     - Trim built and tested (tests/test_trim.py, an unlocked code that reads 0.601 V at mid-rail).
       The OTA's simulated gain is 9 to 12 (ota-dc bench) and its balance point moves from 0.52 V at
       slow to 0.77 V at fast. At fast the trim walks two codes up from the table before a code
       locks (lock bench, fast, 11 GHz). The budget counts A as 18 and also prints the pull-in with
       the simulated gain (records/budget_tt.txt). A 60/0.5 um mirror put the balance point at 0.46 to
       0.67 V with a gain of 11 to 14, as part of the fourth attempt, which was not kept.
   * - R3-3
     - serious
     - With one varactor and a fixed R_Z, Kvco scales as f^2 and K_P as f^3, so 10 GHz is weakest for
       pull-in and 12 GHz for margin.
     - Every budget worked at 10 and 12 GHz.
     - The budget prints both bands (records/budget_tt.txt). The pull-in record runs 10, 11 and
       12 GHz (records/pull_in.txt). The model's rows run at 10, 11 and 12 GHz at every corner in CI
       (see DR3 for their figures). The MOS varactors give
       Kvco of 45 to 61 %/V at mid-rail (VCO bench), four to five times the plan's, so K_P is
       large and the offset's cost with it.
   * - R3-4
     - serious
     - The keep-alive current turns the switches' threshold mismatch into 29 mV sigma at the PD
       output.
     - V_os at most 2 mV at 4 sigma; no DC current whose split depends on the switches' mismatch in
       the loads.
     - Keep-alive removed. The replica's own average still splits by the switches' duty-cycle
       mismatch: 5.0 mV sigma in all at tt (PD 3.5, OTA 2.8), 20 mV at 4 sigma, from 30 seeds
       (loop-offset bench). Not met by about ten times. lock_mismatch and spur_mismatch hold (5 of 5,
       0.17 degrees at most, signoff sim lock_typ at tt). On the extracted PD, filter and OTA
       (records/offset_extracted.txt, tt, 30 seeds, fingers merged as the rows simulate them): 4.2 mV
       sigma (PD 2.8, OTA 2.1), 16.9 mV at 4 sigma, mean 4.5 mV. On Magic's netlist with each finger
       drawing its own mismatch it was 3.2 mV sigma, 12.7 mV at 4 sigma (development run), so the
       merged netlist reads about a third high. Open, and listed (pull_in_range).
   * - R3-5
     - serious
     - Tone absent at fast: the injector's collector crests at VDD plus the coupled swing, up to
       1.56 V.
     - Base bias keeps the emitter mirror in saturation with the tone absent.
     - Built. Startup deck at fast (tone absent): largest VCE 1.26 V, the injector's (signoff sim
       startup --corner fast). Injector bench at fast with the tank driven at 0.3 V: 1.08 V with the
       tone and 1.12 V without. The average current still falls by 8 to 10 % with the tone absent.
   * - RV1
     - serious
     - The proportional path lags 80 to 90 degrees at a 2 % beat, A is 16 and K_PD 51 mV/rad, so
       the loop pulls in from about 1 % only.
     - Pull-in budget from block runs, then the loop redesigned to it.
     - Budget built (``make budget``, run at tt only). At tt the path still lags 95 degrees at the
       4 % beat (97 to 102 degrees over the corners with C_L at 30 pF) and the offset is 18 mV at
       4 sigma, so the budget predicts no pull-in. On transistors (records/pull_in.txt) tt and slow
       lock from 4 % either side at every band (26 to 61 ns) and fast from no start; the power-up kick
       moves the starts from below near lock, and with the PD outputs crossed tt still locks from most
       starts. Four attempts are in the design notes; the fourth (less lag, half the K_PD) missed
       lock_drift and was not kept. Open, and listed (pull_in_range).
   * - RV2
     - serious
     - The kit's svaricap stops every run above about 52 C, so nothing runs at fast.
     - Varactors from kit MOS transistors, at least +-5.5 % at 10 GHz over 20 to 80 % of VDD.
     - Built: inversion-mode nMOS with source and drain on VCTRL. VCO bench, 10 GHz code: -6.6/+7.6 %
       at tt, -7.3/+6.0 % at slow, -6.2/+8.9 % at fast; 704 fF on VCTRL at tt. The whole circuit runs
       at fast (startup deck, lock bench).
   * - RV3
     - serious
     - The injector saturates at its in-phase point and its fourth harmonic falls from 300 to
       40 uA; with the tone absent its VCE reaches 1.38 V.
     - VCE at least 0.5 V at the pulse peak at slow, at most 1.35 V at fast; f_L 0.30 to 0.40 %.
     - Built. Injector bench: 0.56 V at the pulse peak at slow. f_L with the control held is 0.27
       to 0.39 % (injector lock bench, tt and slow, 10 to 12 GHz), below 0.30 % at 12 GHz.
   * - RV4
     - serious
     - 2 of 5 mismatch samples lock; offset about 29 mV sigma at the PD output.
     - V_os at most 2 mV at 4 sigma.
     - See R3-4: 20 mV at 4 sigma, not met; 5 of 5 samples lock in lock_typ.
   * - RV5
     - serious
     - Bias takes about 20 ns, and start-up misses 10 ns at code 15.
     - Every bias current within 5 % 5 ns after the ramp, at slow.
     - Built for the currents. Bias bench at slow: 1.9 to 2.1 ns for the currents, 3.3 ns for VBB.
       The class-C base biases are slower: the injector's base is within 5 % at 6.2 ns and the PD
       replica's at 12.5 ns (the same bench, which now reports both), and while the replica comes up
       the PD's outputs sit near VDD and the OTA moves VCTRL (design notes, kick at power-up). Startup
       deck: every corner in CI.
   * - RV6
     - serious
     - The lock bench's final run started from power-up with the first cut's slow bias.
     - Final run starts VCTRL at the trimmed value with the output phase free.
     - Built: the final run starts at power-up with VCTRL at the trimmed code's settled value, never
       from an earlier run's locked state. The replica's slow base bias kicks VCTRL at power-up, and
       with C_L at 60 pF slow, 12 GHz drifted 5.9 degrees; with 30 pF it drifts 4.52 degrees (lock
       bench in CI, the largest of the nine points). Starts from an operating point with the oscillator at rest were tried and stopped in
       the class-C models (2 of about 20 runs). Every point in CI.
   * - RV7
     - serious
     - The lockrange bench stopped before it printed a figure.
     - Print the lock range with the control held.
     - Built. The free-running frequency creeps through every held run after power-up (0.7 % over
       60 ns at tt), through the varactor gates' bias network, so the tone follows a cubic fitted to
       that creep and the drift is judged against the tone's own phase. At tt, 11 GHz the bench
       prints 0.215 % on transistors and the model's 0.239 % beside it, 11 % apart against the 20 % of
       model_agreement, in 7 CPU-minutes (tests/test_lockrange.py; CI). At slow the centre tone still
       does not lock within the run, and neither row needs slow.
   * - RV8
     - serious
     - Far from lock VTEST sits near the OTA's balance point and can look like a mid-rail crossing.
     - The trim confirms lock from the output and steps towards the output's frequency.
     - Built and tested (tests/test_trim.py). An unlocked code now jumps by as many whole 3 % codes
       as its output's offset spans, and a code within 2 % of lock that is not locked yet runs to
       150 ns whatever VTEST shows (tests/test_lock.py). Lock bench at fast, 12 GHz, in CI: code 3
       reads +7.4 % and the trim jumps to code 5, which locks.
   * - RV9
     - serious
     - Class-C HBTs stop the simulation (the replica's VBIC at slow, 12 GHz, 61 ns).
     - Mend at the device.
     - Built: selft=0 with the worked-out rise through dtemp on the injector, the replica and the bias
       diode, and the switches' gate bias raised so the replica no longer saturates at slow. The lock
       bench at slow, 10, 11 and 12 GHz, ran through. Runs from rest still stopped in the VCO pair's
       thermal node and in the replica (design notes), so every closed-loop run starts at power-up.
       One run of the pull-in record still stopped in the replica's model at 99 ns (tt, 12 GHz, PD
       outputs crossed, from +4 %). Open for that case.
   * - R4-1
     - serious
     - The pull-in condition took K at the 4 % beat, but a part whose rest sits 4 sigma off starts
       further out, where the sampling lag makes K negative, and runs away.
     - Judge pull-in at every beat between lock and the start, from the rest with its error.
     - Covered on the model: ``make design-point`` (records/design_point.txt) integrates the state
       equations from the trimmed rest at 0 and +-4 sigma of rest error, 4 % above and below, at tt,
       slow and fast, 10 and 12 GHz. On the present cells 2 to 3 of 6 starts fail at every point. At
       the chosen point (PD pole 2 GHz, R_Z 45 / 35 ohm, C_L 60 pF) all 6 lock. Transistors: see C1.
   * - R4-2
     - serious
     - The time T = df^2 / (f_I K) leaves out the OTA's leak, which stalls the loop near the edge.
     - Budget the time from the model with the leak.
     - Covered on the model (records/design_point.txt): the chosen point pulls in within 83 to 97 ns
       with a leak of 112 to 128 ns. The 2 GHz PD pole with C_L at 30 pF and R_Z as built pulls in
       within 29 to 66 ns but misses K_P and the margin. Not yet confirmed on transistors of that
       design.
   * - R4-3
     - serious
     - K_P had no ceiling; a tail set for VSG = VDD/2 makes fast the strongest corner.
     - K_P at most 180 MHz at every corner and band; f_L carries K at fast; R_Z may step with B3.
     - Covered on the model: the chosen point has K_P of 112 to 155 MHz with R_Z stepping with B3, and
       margins of 57 to 61 degrees in lock and 48 to 51 free. An OTA with that tail was drawn (gm
       2.4 / 5.4 / 8.3 mS at slow / tt / fast): on the model slow then pulls in within 140 to 300 ns
       and fast, 12 GHz needs 209 to 294 MHz of K_P (a development run of the design point, not
       recorded), so it was not taken (design notes). Open on transistors.
   * - R4-4
     - serious
     - At Kvco of 6.9 GHz/V, 10 mV of tone ripple on VCTRL is a -38.8 dBc FM sideband.
     - Ripple at most 2 f_inj 10^(-2.5) / Kvco at VCTRL; the filter's job is that ripple.
     - Open. The model prints its ripple term with the spur; the lock runs do not print VCTRL's ripple
       at f_inj yet, and the filter has not been redesigned.
   * - R4-5
     - serious
     - The PD's offset scales with V_pk, so V_e at 2 mV is out of reach by sizing.
     - A 5-bit offset trim on the PD's loads, set by the tester from VTEST at the rest.
     - Built in ilfq_pd and drawn (DRC and LVS clean, ilfq_pd's sign-off): 1.28, 1.36 and 1.12 mV a
       step at tt, slow and fast, code 0 to 31 spans -19.8 to +19.8 mV at tt, worst DNL 0.26 of a step
       at 4 sigma over 30 samples, which trim to within 0.64 mV (``make sweeps``, records/pd_trim.txt,
       schematic). The tester's step is in ilfq/trim.py with tests (tests/test_trim.py). Not yet run
       by the lock bench, and V_e after trim with the OTA and its drift over temperature and supply is
       not recorded (signoff/pending).
   * - C1
     - serious
     - The pull-in record started VCTRL 4 % off with the rest near lock, so the OTA's leak did the
       work, and the crossed PD locked too.
     - A record from the loop's own rest, with the crossed PD and a tone drop.
     - Covered on the present cells (``make pull-in``, records/pull_in.txt, schematic, before the trim):
       from the rest tt locks from +-4 % at 10, 11 and 12 GHz (44 to 154 ns), slow at 10 and 11 GHz,
       fast from three of four starts; slow, 12 GHz and fast, 11 GHz found no rest. With the PD
       crossed the +4 % starts do not lock but the -4 % starts do (41 to 142 ns). The tone's 100 ns drop
       at tt, 11 GHz re-locks in 37 ns. The model agrees on 13 of 20 starts and misses the 30 % on
       time (records/model_pull_in.txt). The record on the next cells is open.
   * - C2
     - serious
     - Kvco at the lock point is 41 to 58 %/V, so each mV at the PD output moves the rest by 0.45 %.
     - X = Kvco A of 3 to 6 /V with V_e at 2 mV after trim.
     - Measured on the model's loops (records/design_point.txt): X is 3.8 to 6.3 /V over the
       corners and bands, so 2 mV of V_e moves the rest by 0.8 to 1.3 %. The trim is built (R4-5).
   * - C3
     - serious
     - The phase margin in lock is about 30 degrees at slow, 12 GHz.
     - PD pole and integral zero as the margin's levers.
     - Covered on the model (design point): 57 to 61 degrees at the chosen point. ftl_stability is
       still missed on the present cells (signoff/pending).
   * - C4
     - serious
     - Neither circuit fault can fail the row it is aimed at.
     - Aim each fault at a row whose figure depends on the faulted part.
     - Open. Both stay listed misses (signoff/pending).
   * - C5
     - minor
     - Records named a helper's machine paths.
     - Paths relative to the project.
     - Done: every record names paths relative to the project.
   * - C6
     - serious
     - The lockrange bench stopped at its centre check because the varactor gate bias creeps.
     - Find the cause and mend it in the circuit.
     - Cause found (the varactor gates' common mode settles through their bias network, about 17 ns),
       not mended. Open.
   * - C7
     - serious
     - The loop filter's poles sit at 37 to 50 GHz, so it removes nothing the loop sees.
     - Give the filter the ripple at f_inj (R4-4).
     - Open.
   * - C8
     - serious
     - The lock bench ran 5.0 to 9.4 CPU-minutes a point and CI 101 to 127 CPU-minutes.
     - Within 6 a point and 100 in all.
     - Open. The CI run of this version shared the machine with the pull-in record's runs, and read
       6.1 to 10.1 CPU-minutes a point for the lock bench and 203.6 CPU-minutes in all, which says
       nothing of the design's own time. The previous version's run with the machine to itself read
       3.0 to 5.0 a point and about 117 in all (signoff/pending, lock_bench_cpu).
   * - U1
     - serious
     - The documents never said when the tone must reach INJ; at fast, 10 GHz the rest does not
       pull in to 2.5 GHz (records/pull_in.txt).
     - Datasheet and README: tone present from power-up.
     - Done; pull_in stays pending.
