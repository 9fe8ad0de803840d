ILFQ datasheet
==============

The ILFQ is an injection-locked frequency quadrupler in IHP SG13G2, a hard macro that turns a 2.5 to
3.0 GHz tone into a 10 to 12 GHz differential LO for the mixer of a multiband transceiver. An npn13G2
cross-coupled LC oscillator is injection locked at four times the tone by a class-C npn13G2 injector,
which puts one current pulse per tone period into OUTP. A frequency-tracking loop holds the
oscillator's free-running frequency on four times the tone, so the lock survives temperature and
supply. Its gate-driven sampling phase detector steers a replica of the injector's pulse by the output
phase, a light RC filter follows, and a five-transistor OTA charges the loop capacitor on the varactor
control. A 4-bit capacitor bank, set once by a tester trim, puts each band near mid-rail of the control.

.. code-block:: text

    INJ --+--> lag RC --> injector npn --220 fF--> OUTP      VCO: npn13G2 pair, coil, 4-bit cmim bank,
          |                                                       nMOS varactors on VCTRL
          +--> lag RC --> replica npn --> steering switches <-- gates AC-coupled from OUTP, OUTN
                                           |  VDP, VDN
                                          LPF (2 x RC) --> OTA (gm 5.2 mS) --> VCTRL --> varactors
                                                           R_Z + C_L 30 pF      --> 5 kohm --> VTEST
    IBIAS --> bias: mirrors and an npn13G2 VBE reference --> every block

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.14 to 1.26 V, ground
   * - INJ
     - input
     - tone, 2.5 to 3.0 GHz, 0 dBm available from 50 ohm, AC-coupled inside, present from power-up
   * - IBIAS
     - input
     - 100 uA reference current
   * - OUTP, OUTN
     - output
     - 10 to 12 GHz differential LO, for a mixer LO port of 40 fF a side and 2 kohm between the outputs
   * - B3..B0
     - input
     - band code, static CMOS levels, B3 the MSB; each step adds tank capacitance and lowers the frequency
   * - O4..O0
     - input
     - PD offset trim, static CMOS levels, O4 the MSB; each step raises the PD output (VDN - VDP) by about 1.3 mV, code 16 is the middle
   * - VTEST
     - output
     - VCTRL through 5 kohm, for the tester's probe (1 pF, 1 Mohm)

The macro works from -20 to 85 C. Its corners are tt (1.2 V, 27 C), slow (ss MOS, worst-case passives
and HBTs, 1.14 V, -20 C) and fast (ff, best-case passives and HBTs, 1.26 V, 85 C).

Use and trim
------------

The band code is set once per band by the tester, and the loop then tracks temperature and supply on
its own. Apply the tone with the supply. With the tone absent the loop rests where the OTA carries no
current, which at the fast corner lies about 9 % above the band (records/pull_in.txt, schematic). The
loop does not pull in from there, so a tone applied after power-up, or restored after a gap, can leave
the output unlocked. At fast, 10 GHz it does not lock.
For each band centre the tester sets the tone and first checks from the output that the
macro is locked, with the phase drift under 5 degrees over the last 20 tone cycles, as a counter on the
LO would show. It then reads VTEST once it has settled (less than 2 mV of change over 5 ns, within
150 ns). The code steps towards the one that puts VTEST at mid-rail, and the nearer of the last two
locked codes is kept. VTEST rises with the code. Far from lock VTEST sits near the OTA's balance point,
which can look like mid-rail, so an unlocked code steps towards the frequency that the output shows
instead. The starting codes at typical are 11 for 10 GHz, 6 for 11 GHz and 3 for 12 GHz. Tones between
the band centres trim the same way, for example 10.5 GHz locks at code 9 and 11.5 GHz at code 5
(records/lock_between.txt, schematic).

The procedure is ``ilfq/trim.py``, and ``make lock`` runs it on the simulated macro at tt, 11 GHz.

Performance
-----------

Every figure below comes from the CI run on a clean clone of the version before the PD's offset trim
(``.ci/run``, commit a5bc9b7). The CI run of this version, with the trim in place at code 16, met and
missed the same rows. Its lock_drift moved by 0.14 degrees or less except at fast, 11 GHz (2.34 to
0.32 degrees), its spur by up to 1.8 dB (fast, 11 GHz, -43.0 to -41.2 dBc), its swing by up to 5 mV,
the PD's null to +3.3 / +0.3 / +7.5 degrees, the model's margin by up to 0.7 degrees, model_agreement
to 8.5 %, and the model's pull-in to 1 or 2 of 4 starts; the README's table gives those figures. Its
rows simulate the PD, the filter and the OTA from their extracted layout and the VCO, the injector and the
bias cell from schematic, so signoff reports each as met or missed on the schematic. "Model" rows come
from the behavioural model with its parameters from block runs made in the same CI run at the same
corner and band. Three figures are 10 / 11 / 12 GHz. The margin is to the nearer limit at the worst
point.

.. list-table::
   :header-rows: 1
   :widths: 20 9 15 15 15 10 16

   * - Row (bench)
     - Limit
     - tt
     - slow
     - fast
     - Margin
     - Source
   * - lock_typical, drift (lock_typ, 11 GHz, no trim)
     - <= 5 deg
     - 0.15
     -
     -
     - 4.85 deg
     - transistors
   * - lock_drift, drift after trim (lock)
     - <= 5 deg
     - 0.30 / 0.98 / 1.66
     - 2.01 / 3.45 / 4.76
     - 0.39 / 2.34 / 0.34
     - 0.24 deg
     - transistors
   * - spur at f_out -+ f_inj (lock)
     - <= -30 dBc
     - -42.0 / -44.5 / -47.2
     - -42.4 / -45.4 / -46.7
     - -40.2 / -43.0 / -43.3
     - 10.2 dB
     - transistors
   * - vctrl_trimmed, % of VDD (lock)
     - 20 to 80
     - 51.2 / 49.9 / 47.4
     - 50.4 / 49.0 / 49.0
     - 51.7 / 52.1 / 53.3
     - 26.7 points
     - transistors
   * - output_swing, zero to peak (lock)
     - >= 300 mV
     - 428 / 481 / 549
     - 373 / 422 / 485
     - 464 / 512 / 554
     - 73 mV
     - transistors
   * - hbt_vce, largest over the run (lock)
     - <= 1.5 V
     - 1.21 / 1.22 / 1.26
     - 1.20 / 1.21 / 1.26
     - 1.27 / 1.27 / 1.27
     - 0.23 V
     - transistors
   * - power (lock)
     - <= 15 mW
     - 8.00 / 8.01 / 8.02
     -
     -
     - 6.98 mW
     - transistors
   * - lock_mismatch, 5 samples (lock_typ, 11 GHz)
     - <= 5 deg
     - 0.07 to 0.13
     -
     -
     - 4.87 deg
     - transistors
   * - spur_mismatch, same samples
     - <= -30 dBc
     - -43.0 to -42.1
     -
     -
     - 12.1 dB
     - transistors
   * - startup, code 0 / 15 (startup)
     - <= 10 ns
     - 4.1 / 5.8
     - 3.9 / 8.7
     - 3.7 / 4.6
     - 1.3 ns
     - transistors
   * - hbt_vce_tone_off, code 0 / 15 (startup, the project's own row)
     - <= 1.5 V
     - 1.26 / 1.20
     - 1.33 / 1.14
     - 1.26 / 1.26
     - 0.17 V
     - transistors
   * - pull_in (model)
     - <= 200 ns
     - not locked
     - not locked
     - not locked
     - missed
     - model
   * - phase_noise at 1 MHz (model)
     - <= -125 dBc/Hz
     - -127.6 / -127.6 / -127.6
     - -127.6 / -127.6 / -127.6
     - -127.5 / -127.5 / -127.5
     - 2.5 dB
     - model, estimate from .noise
   * - ftl_stability, phase margin in lock (model)
     - >= 45 deg
     - 33.9 / 29.8 / 27.4
     - 31.1 / 25.8 / 23.6
     - 41.7 / 39.2 / 36.4
     - missed
     - model
   * - model_agreement, lock range, model against transistors (lockrange, 11 GHz)
     - <= 20 %
     - 11.2
     -
     -
     - 8.8 points
     - model and transistors
   * - spur_stretch
     - <= -36 dBc
     - as spur
     - as spur
     - as spur
     - 4.2 dB
     - transistors, stretch
   * - lock_range_stretch (lockrange, 11 GHz)
     - >= 2 %
     - 0.215
     -
     -
     - missed
     - transistors, stretch

Each drawn cell has a row of its own, on its extraction alone (the cell's own configuration in the
CI run of this version):

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Row
     - tt
     - slow
     - fast
     - Limit
   * - pd_null_error, ilfq_pd, 11 GHz
     - +3.3 deg
     - +0.3 deg
     - +7.5 deg
     - within +-15 deg
   * - lpf_pole, ilfq_lpf, each path
     - 43.0 GHz
     - 37.3 GHz
     - 50.3 GHz
     - at least 3 GHz
   * - ota_mirror_pole, ilfq_ota
     - 3.52 GHz
     - 3.51 GHz
     - 3.56 GHz
     - at least 3 GHz

Two binding rows are not met, both on the model. Its pull-in starts from the loop's rest with the
free-running frequency 4 % from four times the tone, at +4 and -4 sigma of offset, and 2 or 3 of
those 4 starts lock within 400 ns at each corner and band. The OTA's gain (9 to 12) turns 14 to 19 mV
of offset at 4 sigma into 0.13 to 0.22 V of VCTRL at the rest. The starts that must then take VCTRL
further out, into the flat ends of the varactors' tuning curve, do not lock against the OTA's leak.
The model's phase margin in lock is 23.6 to 41.7 degrees against 45. The crossover sits near the
proportional path's K_P (93 to 248 MHz), against the 378 MHz PD output pole, the integral zero and
the sampling. Both wait for the next design, with the offset trim on the PD's loads and the loop's
rest at mid-rail. The stretch lock range of +-2 % cannot coexist with the spur row in this topology,
so it stays a printed stretch row. The transistors give 0.215 % at tt, 11 GHz and 0.210 to 0.221 % at
fast (records/lockrange_fast.txt).

The model's own spur, its four terms added as magnitudes (-31.6 to -33.3 dBc at the nine points), is a
bound that sits 7 to 16 dB above the transistors' spur, because the terms do not add in phase. The
injector's 3rd harmonic through the tank is the largest term (-37 to -38 dBc).

Output spectrum
---------------

.. image:: plot_spectrum.png

The lock bench's final run at tt, 11 GHz after trim (code 7, extracted PD, filter and OTA,
``python3 -m ilfq.plots --only spectrum lines``) puts these lines in the differential output, each
against the carrier, over the last 40 of 100 tone cycles. A mixer's LO port sees every one of them.
The spur row judges only f_out - f_inj and f_out + f_inj (k = 3 and 5), but the line at 2 f_inj is
as strong (-44.5 dBc).

.. list-table::
   :header-rows: 1
   :widths: 10 20 20 50

   * - k
     - Frequency
     - Level
     - Note
   * - 1
     - 2.750 GHz
     - -50.5 dBc
     -
   * - 2
     - 5.500 GHz
     - -44.5 dBc
     -
   * - 3
     - 8.250 GHz
     - -44.5 dBc
     - f_out - f_inj, the spur row's lower sideband
   * - 4
     - 11.000 GHz
     - 0 dBc
     - carrier
   * - 5
     - 13.750 GHz
     - -48.4 dBc
     - f_out + f_inj, the spur row's upper sideband
   * - 6
     - 16.500 GHz
     - -50.8 dBc
     -
   * - 7
     - 19.250 GHz
     - -54.5 dBc
     -

Pull-in and the loop
--------------------

.. image:: plot_pull_in.png

A pull-in on transistors at tt, 11 GHz from 4 % below lock, started at power-up (code 6, VCTRL
0.511 V, ``python3 -m ilfq.plots --only pull_in``), with the model's phase from the same start. The
transistors lock at 28 ns and the model at 17 ns. The transistor run starts at power-up, and the
replica's slow bias kicks VCTRL towards lock before the loop acts, which the model does not have.

.. image:: plot_pull_in_times.png

Pull-in time from the model and from transistors at every start of the transistor pull-in record
(records/model_pull_in.txt, schematic). They agree on lock or not at 14 of the 18 starts as built.
The design notes (The model) give the table and what the model lacks.

Tuning
------

.. image:: plot_tuning.png

The free-running frequency against VCTRL for codes 0, 3, 6, 9, 11 and 15 at tt with the tone absent,
from the model's tank run (``python3 -m ilfq.plots --only tuning``, schematic VCO). Kvco at mid-rail
is 41 to 52 %/V at the band codes (model bench), because the MOS varactor's C-V is steep there.

Phase noise
-----------

.. image:: plot_phase_noise.png

The model's phase-noise budget at tt, 11 GHz against offset, with the tone's -140 dBc/Hz taken flat
(``python3 -m ilfq.plots --only phase_noise``, block runs on the extracted PD, filter and OTA). It is
an estimate from .noise. ngspice has no periodic noise analysis, so the class-C devices' noise is
their .noise at the pulse peak weighted by the duty, and the oscillator's is a Leeson estimate with
its noise factor from .noise. The tone times four sets the total. Next come the replica's timing
noise and the loop's own noise (PD loads, filter and OTA, v_n / K_PD), and the injection and the loop
hold the oscillator's noise 35 dB below the tone's at 1 MHz.

Spur across band and corner
---------------------------

.. image:: plot_spur.png

The spur at f_out -+ f_inj from the CI run of this version: the lock bench after trim on transistors
(PD, filter and OTA extracted) and the model's bound, with the -30 dBc limit and the -36 dBc stretch
(``make plots``, which reads the sign-off run that ``make test`` leaves in build/signoff/ilfq). Fast,
10 GHz has the least margin, at -40.2 dBc.

Layout
------

The PD, the loop filter and the OTA are drawn and extracted, and every row simulates them from their
extraction. The VCO, the injector and the bias cell are schematic.

.. list-table::
   :header-rows: 1
   :widths: 16 24 14 46

   * - Cell
     - Size
     - Wiring
     - DRC, LVS (CI)
   * - ilfq_pd
     - 69.0 x 107.1 um
     - 440 fF
     - clean, match
   * - ilfq_lpf
     - 24.1 x 10.6 um
     - 15 fF
     - clean, match
   * - ilfq_ota
     - 144.8 x 173.2 um
     - 141 fF
     - clean, match

.. image:: layout_ilfq_pd.png
.. image:: layout_ilfq_lpf.png
.. image:: layout_ilfq_ota.png
