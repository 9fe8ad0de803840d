Design notes
============

Failures met while bringing up the design, each with its cause and fix. Every figure here comes from
schematic simulation in the development runs or block benches named in each note, except in the
Layout section at the end, which says which figures come from the extracted PD, filter and OTA. The
first part covers the first cut at the typical corner (tt, 1.2 V, 27 C). The second covers the rework
for pull-in and the corners, and says where it replaced a fix of the first part.

Varactor bias never settled
---------------------------

The varactor gates were AC-coupled through 2 pF and biased through 10 kohm, a 30 ns time constant.
In 12 ns runs the gates still sat near 0.9 V, so the varactors stayed in accumulation and the tuning
looked like +-2 %. The bias resistors are now 3 kohm into 2.5 pF (8 ns), and the gates are biased at
VSS. With the tank swing on them, that puts the large-signal C-V slope near mid-rail of VCTRL. The
well-on-tank arrangement was also tried. It needs no coupling caps, but the well-to-substrate diode
loaded the tank, and the swing fell from 0.43 V to 0.13 V.

Replica pulse absorbed by the switch source node
------------------------------------------------

With the steering switches' common source node floating between pulses, it rested one threshold
below the higher gate. Each replica pulse first had to discharge that node. The charge then came back
through both switches alike over the following cycles, so K_PD was 4 mV/rad. A keep-alive current
through the switches (6 x IPD) now lets the node follow the higher gate, so a pulse is steered at
once. Matched pMOS sources return the keep-alive current at the drains, so the load resistors carry
only the steered pulses.

nMOS replica too slow for the tone's drive
------------------------------------------

With 0.3 V of gate drive behind the lag RC, an sg13_lv_nmos replica carrying 0.15 mA peaks sits in
moderate inversion. Its pulse spanned about one output period, and its fourth harmonic was 0.19 of
its average current. The replica is now an npn13G2, the injector's own device on a lower base bias.
Its pulse is exponential and narrow, and its delay tracks the injector's. K_PD rose to 84 mV/rad in
the PD block bench.

HBT saturation in the replica and the injector
----------------------------------------------

The replica's collector is the switches' source node, which sat about level with its emitter, so
the replica saturated and its pulse rang. The replica now has its own 0.61 V base bias from VBB, and
the switch gates are biased at 1.05 V. The injector still saturates near its in-phase point: its
collector follows OUTP through the coupling cap, and the pulse falls on the OUTP trough. Its fourth
harmonic falls from about 300 uA to about 40 uA there. This is open.

Bias too slow at power-up
-------------------------

VBB had 25 uA to charge two 1 pF input coupling caps through 10 kohm base resistors, so the
injector and replica were still starved 20 ns after power-up. VBB now has 200 uA, the coupling caps
are 0.5 pF, and the base resistors 5 kohm. The replica's base divider was 36 kohm Thevenin, and
kept the replica off for 30 ns. It is now 3.5 kohm.

OTA output resistance too low
-----------------------------

With L = 0.25 um, the five-transistor OTA had about 4.5 kohm of output resistance, a DC gain of 12.
The loop capacitor leaked towards the OTA's balance point (0.47 V) whatever the PD said, and
swapping the OTA inputs made no difference. The pair is now 60/1 um and the mirror 100/1 um. The
balance point is near 0.6 V and the gain about 19, which is still low for an integrator.

Loop lag blocks pull-in
-----------------------

With the first filter (C_D pole near 400 MHz, two 1 GHz LPF sections, and 400 ohm of R_Z against the
1.0 pF that the varactor wells put on VCTRL), the loop drove VCTRL the wrong way during the beat. The
PD's 10 kohm output resistance also drove the OTA's 0.4 pF input, a pole near 30 MHz that lagged the
LPF output by about 70 degrees at the beat. The PD now has 3.6 kohm loads and five times the replica
current, the OTA pair is 40/0.35 um, its mirror 100/0.5 um, and the loop filter 300 ohm with 24 pF.
The loop now pulls in from about 1 % (code 5 locks at 11 GHz, lock_typ deck), but not from about 2 %
(codes 4 and 6). This is the loop-lag case of the design review, and it stays open.

Switch source node returns part of each pulse
---------------------------------------------

Each replica pulse pulls the steering switches' common source node down by about 0.18 V. That charge
comes back through the switch that is on in the following half-cycle, which is the wrong side. With
the switches' fT near 40 GHz and pulses about 50 ps wide, we see about a seventh of the ideal steered
current (PD block bench at tt, theta -90 degrees: 10 uA against 72 uA). Larger gate coupling caps
(200 fF) brought the gates back to about 90 % of the tank swing, and K_PD to 51 mV/rad. Smaller
switches did not help. This is open, and limits pull-in.

Injector current misread as the tank's
--------------------------------------

The fourth harmonic of the injector's collector current looked locked to the tank rather than to the
tone. At 11 GHz the tank swing drives about 120 uA through the collector-base capacitance, which does
not pull the frequency. The PD block bench now takes the pulse timing from the collector current's
component at f_inj, which the tank does not drive.

Trim read the power-up bump
---------------------------

Each trim run starts at power-up, and VTEST showed a flat-topped bump of about 40 mV while the first
cut's bias came up. The settling test (2 mV over 5 ns) took that top for a settled loop at about 10 ns,
read the code as too high, and walked the code the wrong way. The trim read VTEST only after 30 ns.
With the faster bias the blank is now 15 ns, and the trim reads VTEST only from a locked code.

Final lock run starts from power-up
-----------------------------------

The lock bench's final run is 100 tone cycles (36 ns at 11 GHz) from power-up, with VCTRL started at
the trimmed value. The first cut's bias took about 20 ns of that, and its loop about 70 ns to lock from
code 5, so lock_drift was missed at tt (127 degrees). The bias now settles within 3 ns and the final
run starts from the trimmed control (second part).

Supply ramp at the fast corner
------------------------------

At the fast corner (ff, 1.26 V, 85 C) ngspice stopped 21 ps into the 100 ps supply ramp with a time step
failure on the bias nodes. The cause was the kit's sg13_hv_svaricap, whose well diode's junction
potential falls below zero above about 52 C. The varactors are now kit nMOS transistors (see the
second part), and the whole circuit runs at fast.

Crossed PD outputs still lock at typical
----------------------------------------

With the PD outputs crossed into the loop filter, the lock_typ deck still locks at tt (0.02 degrees,
-37.4 dBc), because code 5 starts within the injection's own lock range and the loop's polarity
hardly matters there. So lock_typical alone does not show the loop's polarity. That planted fault
stays in the sign-off configuration as a listed miss. A reversed band code bus, a slip that the row
does catch (2470 degrees of drift), is the second planted circuit fault.


Rework for pull-in and the corners
==================================

MOS varactors and the VCO
-------------------------

A pMOS pair with source, drain and well on VCTRL and gates on the tank tunes the wrong way in
inversion. In accumulation, with the gates at VDD, it hardly tunes above mid-rail (17 to 14 fF per
10 um from 0.6 to 0.96 V). The varactors are inversion-mode sg13_lv_nmos with source and drain on
VCTRL and AC-coupled gates near 0.98 V.

With the gates biased from a divider alone, the centre of the C-V slope moved with the corner (code 15
gave -9.3/+2.3 % at slow and -2.7/+11.6 % at fast), because the threshold moves by about 0.08 V while
a divider follows VDD the other way. The gate bias is now a diode-connected nMOS on a divider, fed with
a current mirrored from IVCO, so it tracks the threshold.

A 20 uA source into 1 pF and a large pMOS mirror left that gate bias settling with a time constant
near 15 ns, and the 16 to 22 ns tuning benches read a bias 60 to 90 mV low. A 60 ns run showed it.
Small mirror devices and 150 fF now settle within the bench's window.

The pair's negative conductance at 10 GHz was only 58 % of gm/2 taken from the operating point, so
the start-up loop gain was overstated. The VCO bench now measures the tank's conductance with and
without tail current. With the injector's and PD's loads on the tank the band fell by about 3 % and
the loop gain at code 15 was 2.2 with an Nx=2 pair. The pair is now Nx=4 (loop gain 3.03 at code 15,
tt) and the bank and fixed capacitor were resized on the loaded bench.

The varactor's C-V is steep at mid-rail and flat near the ends, so Kvco at mid-rail is 45 to 61 %/V
(VCO bench, three corners), four to five times the 10.4 %/V that the pull-in budget was worked with.
Tuning over 20 to 80 % of VDD is -6.2 to -7.3 % and +6.0 to +8.9 % at the 10 GHz code. This is left as
it is; the budget below is worked with the measured Kvco.

Injector
--------

The first cut's 600 uA pulse, with about 19 ohm of emitter resistance and the bypass capacitor's
11 ohm at the tone rate, was 81 ps wide (80 degrees of tone), and its fourth harmonic was only 0.11 of
the average current. An Nx=8 device, 4 ohm of rppd and about 340 uA give a 65 to 70 ps pulse and a
fourth harmonic near 0.45 of the average.

The pulse's tone-rate currents (about 1 mA at f_inj and 0.7 mA at 2 f_inj) flowed through the 330 ohm
feed, because the 100 fF coupling capacitor was 580 ohm at f_inj. The collector dropped about 0.2 V
just as the pulse met the OUTP trough, and the injector saturated. A 220 fF capacitor sends those
currents into the tank, which is low impedance away from resonance. VCE at the pulse peak at the
in-phase point is now 0.56 V at slow (injector bench, tank driven).

VBB alone left the emitter at 0.08 V with the tone absent, so the emitter mirror gave 416 of its
600 uA and the feed's drop vanished. The base is now pulled up by a third of VDD - VBB, which puts the
emitter at 0.18 V or more. The kit nMOS's output conductance still leaves about 9 % between the tone
on and absent.

With a 3.3 kohm base network the emitter was still at VSS 4 ns after power-up, when the tank's
start-up overshoot arrived, and the injector's VCE reached 1.37 V at tt. A 1.6 kohm Thevenin brings
the emitter up first.

Class-C HBTs and the time step
------------------------------

The injector and the PD's replica spend most of each cycle near zero current, where the kit's
self-heating node stalls the time step. Both now have selft=0, with the temperature rise from the
kit's rth and their average power set through dtemp (0.5 K and 0.7 K). At slow the replica still
stopped a run at 44 ns: it saturated at the pulse peak (VCE 0.12 V with VBE 0.95 V), because the
switches' 0.85 V gate bias left its collector low in the cold. The gate bias is now 0.95 V, which costs
about a fifth of V_pk at tt (pd-null: 91 against 117 mV).

The bias cell's VBE diode stopped the fast corner at its first time point on its thermal node. It now
has selft=0 with its 2.3 K rise set through dtemp.

Runs that started from the DC operating point with the oscillator at rest stopped at 0.2 ns in the
injector's VBIC model at tt, 11 GHz, while the same run from power-up went through. The lock, trim,
lockrange and pull-in runs therefore start at power-up, which the fast bias now allows. A later try
of starts from rest (see the loop's lag below) met the same kind of stop twice in about 20 runs: the
VCO pair's thermal node went NaN at 1.2 ns (tt, 12 GHz, code 4), and the PD replica stopped at 3.1 ns
(tt, 11 GHz, code 7). The pair had selft=0 with its 5 K rise set through dtemp for that try. The
closed-loop runs start at power-up again, and with the cells back at the second attempt's design the
pair keeps the kit's self-heating. Only the pull-in bench's tone-off sweep starts from rest.

Bias start-up
-------------

About 1 pF of L = 1 um gate area on IBIAS and PBIAS, charged by 100 uA, took 9 ns at slow. With
L = 0.5 um and a 200 uA master every bias current is within 5 % of its final value 2 ns after the
ramp at slow. VBB then sagged while the class-C base networks charged their coupling capacitors, so
VBB now has 300 uA into 280 ohm and settles in 3.3 ns at slow (bias bench).

Phase detector
--------------

The keep-alive current and its pMOS returns cost K_PD. Without them, on the same 3.6 kohm loads, the
switches steered 29 uA at theta -90 degrees against 16 uA with them, and the offset from the switches'
threshold mismatch no longer flows as a DC difference in the loads. The replica's own average still
splits by the switches' duty-cycle mismatch, so the PD's offset sigma is 3.5 mV at tt.

Forcing the replica's average to 250 to 350 uA with a saturated mirror widened its pulse (its fourth
harmonic fell from 0.31 to 0.20 of the average) and V_pk fell by up to half. The mirror now sits at
the edge of triode and the average settles near 205 uA. Dropping the loads' level from 0.98 to 0.80 V
halved V_pk, because low drains starve the switches.

The lag RC of wRC 0.67 put the null 17 to 33 degrees of output phase early, because the switches take
part of each pulse late. It is now 0.42, so the two lag RCs no longer multiply to one, and at fast the
null moves by -5.6 to -6.7 degrees from the typical one (pd-null at 2.5 and 2.75 GHz).

The kit's 10 nm width sigma is 1 % of a 1 um wide resistor, so the loads are 4 um wide. At L = 0.13 um
the switches' 2 nm length sigma set much of their offset; at 0.18 um it fell from 3.7 to 2.7 mV (12
seeds) for 4 % of K_PD.

PD offset trim
--------------

The PD's offset now has a trim on its loads, set by the tester on O4..O0. It is a 5-bit DAC that
steers unit sinks of about 0.35 uA: bit k sends 2^k units to VDP while its pin is high and to VDN while
it is low. All 31 units draw current at every code and only their split moves, so the outputs' common
level does not depend on the code. Raising the code lowers VDP and so raises VDN - VDP.

The unit current is IPD / 74. A four-high stack of xmd's device takes a quarter of IPD, a pMOS mirror
divides it by three, and six units in a diode bias the 31. The replica's mirror hangs on the same
gate, so the step follows the replica's current. The stack's drain-end device is 0.8 um long, which
keeps its ratio to IPD within 0.6 % from -20 to 85 C (2.6 % with four of 0.5 um). The units are
0.6/14.4 um. The steering pairs' gates swing between 0 and VGS (0.95 V) from two inverters per bit on
VGS, not to VDD, which keeps the pairs saturated on the slow corner's beat. The pairs carry one
0.3 um finger for every two units from bit 1 up, so that every bit's drain sits at the same voltage.
With minimum pairs on every bit the 15 to 16 step was 0.2 to 0.3 of a step short, because a unit's
current moves 1.3 % per 100 mV of drain voltage.

The bench (``benches/pd_trim.sp``, ``python3 -m ilfq.pd_trim``) beats the tank against the tone, as
the offset bench does, and takes VDN - VDP over two whole beats from 10 ns. Each run also prints the
level at the operating point with the tone off, which is the steering alone. Over the beat the step is
0.77 of that at tt (0.83 at slow, 0.67 at fast), because the switches see their drains during each
pulse and take part of any current drawn from the outputs back. The figures below are from
``records/pd_trim.txt``:

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Step
     - Code 0
     - Code 15
     - Code 16
     - Code 31
     - Worst DNL
   * - tt
     - 1.277 mV
     - -19.80 mV
     - -0.68 mV
     - +0.65 mV
     - +19.80 mV
     - 0.07
   * - slow
     - 1.358 mV
     - -21.04 mV
     - -0.73 mV
     - +0.70 mV
     - +21.04 mV
     - 0.10
   * - fast
     - 1.124 mV
     - -17.42 mV
     - -0.60 mV
     - +0.54 mV
     - +17.42 mV
     - 0.05

Shifts are taken from the mid-point of codes 0 and 31. The DNL over all 32 codes on a nominal die is
the transient's own scatter of about 0.03 mV a level. At the operating point it is under 0.005.

Over 30 mismatch samples at tt the PD's untrimmed offset has a sigma of 2.86 mV (mean 0.36 mV, worst
5.51 mV). The step is 1.274 mV with a sigma of 0.031 mV (1.214 to 1.347 mV). The samples' DNL comes
from their operating points at code 0 and the single-bit codes, by superposition. The worst is -0.16
at 15 to 16, and the same transition's mean plus 4 sigma is 0.26 of a step. Trimmed to its best code,
no sample is left more than 0.64 mV off.

From 27 C the shift at codes 0 and 31 grows by 0.57 mV at -20 C and shrinks by 1.02 mV at 85 C. With
the tone off the DAC and the loads hold it within 0.12 mV of 25.8 mV over the same range, so this is
the beat's share changing with temperature. At 1.14 and 1.26 V it moves by 0.64 mV (3.2 %), most of it
with IPD, which the bias cell's mirror moves by 2.4 %.

In the layout the steering pairs sit in six rows between the loads, just above the outputs' drain
bars, with the MSB's pair split over two rows. VDP's pairs are on the left and VDN's on the right, as
mirror images, and each output reaches its pairs on a short Metal2 spine. The rows alternate, so
gate bars face gate bars and drain bars face drain bars. The unit row, the pin buffers and the
reference sit above the PD, and the pairs' gates and the bits' drains come down to the rows on
Metal4 and Metal3. The 37 units lie in one row with bit 0 in the middle and every other bit, and the
reference diode, in pairs mirrored about it, with a dummy at each end. A first cut with the pairs
beside the buffers ran VDP and VDN up to them side by side and put 21 fF on each output, which took
the extracted pole down to 308 MHz. With the trim drawn, the PD's own sign-off run read
pd_null_error +3.2 / +0.2 / +7.4 deg at tt / slow / fast.

The trim adds 19 uA. On the bench of ``python3 -m ilfq.pd_sweep`` at tt, 11 GHz and 0.22 V, K_PD fell
from 129.4 to 127.3 mV/rad, because the outputs sit 19 mV lower. The loop-ac bench's PD output pole
fell from 347.5 to 341.8 MHz. The units' gate line charges from the 2 uA reference, so after power-up
the shift settles in about 0.6 us. At code 16 the two sides' currents rise together, and lock_typ at
tt read VTEST within 0.1 mV of its value before the trim, with the same drift of 0.17 degrees.

Loop held the output at the injection's anti-phase point
--------------------------------------------------------

The PD bench took the injector's in-phase point as its pulse at the OUTP crest, and the loop's null as
the one where VDN - VDP rises through zero. The oscillator's pair draws its current from OUTP at the
trough, so the trough is the in-phase point. The PD was tuned against the crest, and the top level
wired the OTA so that the rising null was the stable one, so the loop held the output half a turn
from the injection's in-phase point. It locked all the same, because with Kvco near 50 %/V and K_PD
near 100 mV/rad the loop phase-locks on its own, and it tracked band code steps in the right sense
as any phase-locked loop does. The injection then subtracted from the oscillator's current.

The planted crossed-PD fault showed it. With the outputs crossed, lock_typ at tt gave 499 mV of swing
and -42 dBc of spur against 386 mV and -32 dBc, and the locked output phase of the two wirings was
159.7 and 338.5 degrees, half a turn apart, in the PD bench's theta. The bench puts the injector's
in-phase point (OUTP trough) at -29.7 degrees and the falling null at -24 degrees, so the crossed
wiring was the right one. The bench now takes the injector against the trough and the falling null,
and the top level takes VDN's path on the OTA's non-inverting input. The crossed-PD fault is now the
old wiring.

Doubling the replica (Nx=2, twice the mirror) into half the load resistance put the PD output pole at
631 MHz, against 344 MHz, but V_pk fell from 91 to 40 mV (pd-null and loop-ac at tt), so it was not
kept.

Tone phase-noise source
-----------------------

The tone's phase noise was a random walk sampled every 10 ps, which set a breakpoint every 10 ps and
cost about a quarter of the time steps. It is now sampled every 100 ps with its sigma scaled by the
square root of the ratio, which keeps the density of -140 dBc/Hz at 1 MHz.

Trim trusted an unlocked code
-----------------------------

Far from lock VTEST sits near the OTA's balance point, which is near mid-rail, so an unlocked code
could pass for the crossing. The trim now judges lock from the output first (drift under 5 degrees
over the last 20 tone cycles), as a counter on the LO would, and reads VTEST only from a locked code.
An unlocked code steps towards the frequency that the output shows.

Less lag in the proportional path (a fourth attempt, not kept)
--------------------------------------------------------------

The budget at tt put the path's lag at the 4 % beat at 95 degrees (10 GHz) and 101 degrees (12 GHz)
with sampling, so K_P cos(phi) was negative and the proportional path worked against the injection.
Most of it is the PD output pole. The 2.4 kohm loads against about 195 fF, two thirds of it the
OTA's 60/0.2 um input pair, put that pole at 344 MHz, which alone lags 49 degrees at 400 MHz.

We tried 1.2 kohm loads from a common 1.2 kohm (outputs still near 0.83 V) and a 30/0.2 um pair.
The pole rose to 0.92 to 1.13 GHz over the corners and the lag with sampling fell to 66 to 71 degrees
at 10 GHz and 70 to 77 degrees at 12 GHz (loop-ac, slow, tt and fast). V_pk fell from 91 to 53 mV at
tt, 68 mV at slow and 38 mV at fast (pd-null). To bring the OTA's balance point nearer mid-rail (next
section) the mirror went to 60/0.5 um, and with C_L at 30 pF (see the kick below) the lag came back
to 80 to 83 degrees at 10 GHz and 84 to 90 degrees at 12 GHz.

On the whole circuit these cells pulled in from above at tt and slow (48 to 70 ns) but not at fast,
and with the PD outputs crossed, tt at 10 GHz still pulled in from above (155 ns), so the loop's share
was no clearer (development pull-in runs on those cells, read from their waveforms). The lock bench
then missed lock_drift at five of seven points run: 15.8 degrees at tt, 11 GHz, 9.7 and 7.0 degrees
at fast, 10 and 12 GHz, and 77 and 497 degrees at slow, 10 and 12 GHz. In the runs we read, VCTRL
was still coming back from the power-up kick in the last 20 cycles, which fits half the K_PD
bleeding C_L half as fast. The cells therefore went back to 2.4 kohm loads and the
60/0.2 um pair and mirror, with C_L at 30 pF.

Two other PD changes were tried on the way and not kept. A lower output level (0.72 V, with a
diode-connected nMOS holding the loads' supply) would have given the OTA's pair more headroom, but
K_PD fell from 56 to 37 mV/rad at tt and from 40 to 22 mV/rad at fast, and the null moved by up to
31 degrees (pd-null). Twice the replica's mirror current with Nx=1 into the 1.2 kohm loads gave
39 mV of V_pk and a null 43 degrees off, because the wider pulse steers less.

OTA balance point
-----------------

An unlocked loop relaxes towards the OTA's balance point, where VCTRL sits at VDD - VSG of the
mirror, with the OTA's own finite gain. The distance from there to the lock point, divided by the DC
gain, acts as an offset at the PD output. With the 60/0.2 um mirror the balance point is 0.52, 0.64
and 0.77 V at slow, tt and fast (ota-dc), and the gain 9 to 12, so at fast the loop needs about
15 mV of beat average to hold 0.63 V, against a few mV at a 4 % beat. With the 1.2 kohm loads a run
at fast, 11 GHz from +4 % drifted from +6.8 to +9.1 % over 200 ns. A 60/0.5 um mirror puts the
balance point at 0.46, 0.56 and 0.67 V with a gain of 11 to 14, about 8, 3 and 4 mV equivalent at
slow, tt and fast, and the same fast run then moved from +6.5 to +5.5 % towards lock in 200 ns, where
a 60/0.3 um mirror still drifted away (development runs, loop capacitor 60 pF). VSG moves by about
0.13 V over the corners and VDD/2 the other way, so no single mirror size centres all three. At
power-up, though, the OTA pulls VCTRL towards the same point, so a balance point below mid-rail at tt
made the tt lock run's kick larger.

Kick at power-up
----------------

While the PD replica's base bias comes up (11 to 12.5 ns to within 5 % at slow, bias bench with the
bases added), the PD's outputs sit near VDD, the OTA's pair is out of its range, and the OTA pulls
VCTRL towards its balance point. The varactor gate bias also couples into VCTRL as it comes up. The
loop then bleeds C_L back with a time constant near R_Z C_L. With C_L at 60 pF the final lock run at
slow, 12 GHz drifted 5.9 degrees over its last 20 cycles (CI run of the previous design); with 30 pF
it drifts 4.5 degrees, and tt at 11 GHz and fast at 10 and 12 GHz stay under a degree (lock
bench). The integral zero moved from 38 to 76 MHz, which costs about 5 degrees of lag at the beat.

Other ways were tried with the 1.2 kohm loads and not kept. Delaying the OTA's tail current with 2
or 4 pF on its mirror left 10 to 11 degrees at fast, 11 GHz (C_L 60 pF), because the gate bias's
coupling then went uncorrected, and 1.2 mA of tail current made it worse (40 degrees), through the
balance point. A faster replica base (1 kohm series resistor, no bypass on its divider) came up in
11.1 ns instead of 12.5 ns. Runs from an operating point with the oscillator at rest avoid the kick,
but stopped in the class-C models (see above).

VCTRL ripple while unlocked
---------------------------

Away from lock the PD no longer splits the replica's pulses evenly, and their tone-rate ripple reaches
VCTRL through the OTA and R_Z. With the 1.2 kohm loads it was 130 mV peak to peak at fast, 11 GHz, in a
pull-in run from +4 %. Through the varactor's curved C-V the ripple raises the mean output frequency,
so in that run the closed loop sat 2.5 % above the tone-off sweep's frequency at the same mean VCTRL,
and the "+4 %" start ran at +6.5 %. The pull-in record therefore prints the offset seen from 5 to
15 ns beside the start taken from the sweep. A filter that took the ripple down would add lag at the
beat.

Free-running frequency with the tone present
--------------------------------------------

The injector's lock bench started its tone at the tone-off free-running frequency, and at tt its
centre tone did not lock (drift 9.4 and 22 degrees at 10 and 12 GHz). With the tone present, 5 %
away from lock, the free-running frequency at code 11 is 0.19 to 0.27 % lower than with it absent
(tt, slow and fast), which is about the lock range. The bench now takes its centre from that run,
and the centre tone locks (0.8 to 4.8 degrees, development runs of the budget). We have not traced
which part of the circuit moves the frequency with the tone.

Pull-in from 4 %
----------------

The pull-in record (``make pull-in``, records/pull_in.txt, whole circuit, schematic) starts the loop
at power-up with VCTRL where a tone-off sweep put the free-running frequency 4 % above or below
4 f_inj, and reports the time until the drift over 20 tone cycles stays under 5 degrees, and the
offset that the output shows from 5 to 15 ns. With C_L at 30 pF, tt locks from both sides at 10, 11
and 12 GHz (26 to 61 ns), and so does slow (32 to 39 ns). Fast locks from no start within 210 ns and
ends 6.5 to 9.5 % high. With the PD outputs crossed (the old wiring) at tt, every start from below
locks, and from above 10 and 11 GHz do too, in 148 and 165 ns against 59 and 61 ns with the right
polarity. The crossed run from above at 12 GHz stopped at 99 ns with a time-step failure in the PD
replica's model, the only such stop in the record.

The starts from below do not test pull-in from 4 %. The power-up kick (above) moves the output by 4 to
7 % within the first 10 ns, so by 5 to 15 ns the "-4 %" starts sit between -1.8 and +3.2 %, and the
"+4 %" starts between +3.6 and +6.6 %. At fast the kick and the relaxation towards the OTA's balance
point (0.77 V) both push VCTRL up, and the beat's average cannot hold it.

The starts carry an error of their own. The tone-off sweep ramps VCTRL from 15 to 75 ns after
power-up, while the varactor gate bias still creeps (18 mV over 60 ns at tt, about 0.8 % of frequency
at Kvco 45 %/V). The injector's lock bench, which holds VCTRL for 20 ns, put code 11 at 0.598 V at
10.14 GHz where the sweep read 10.0 GHz. So the recorded starts are 4 % from the sweep's curve, which
can be 1 % or so from the settled one. The tone-off sweep now starts from rest with the tank kicked,
which keeps the creep out of it. Its cause is not found. In a 60 ns tone-off run at tt with VCTRL held,
the gate bias followed its divider's midpoint down by 11 mV while the DC current through each 1.5 kohm
gate resistor changed by about 8 uA.

Four attempts are recorded:

#. The first cut pulled in from about 1 % (lock_typ deck at codes 4 to 6, design notes above).
#. The reworked PD, filter and OTA (no keep-alive, 2.4 kohm loads, 100 ohm and 10 fF filter
   sections, a 60/0.2 um pair at 800 uA, R_Z 70 ohm, C_L 60 pF) with the MOS varactors, first with
   the loop's polarity wrong: at tt, 11 GHz it did not lock from +4 % within 210 ns (development run),
   and the budget at tt (records/budget_tt.txt) predicts no pull-in. With the polarity set right, tt
   and slow locked from both sides (24 to 117 ns) and fast only from below at 10 GHz (the previous
   pull-in record, replaced by the present one).
#. Twice the replica current into half the load: the PD output pole rose from 344 to 631 MHz, but
   V_pk fell from 91 to 40 mV (pd-null and loop-ac at tt, development runs, not kept).
#. Half the load and half the OTA pair, with a 60/0.5 um mirror and C_L at 30 pF (see the fourth
   attempt above): fast moved towards lock from above but did not lock within 210 ns, and the lock
   bench missed lock_drift at five of seven points, so it was not kept. The present cells are the
   second attempt's with C_L at 30 pF.

What is left to do is an OTA whose balance point tracks mid-rail and whose gain is counted honestly
(a cascode would add a pole in the proportional path), the PD output pole above the beat without
losing K_PD, a PD that is up before the OTA acts at power-up, the offset (PD 3.5 mV and OTA 2.8 mV
sigma at tt), and a varactor gate bias that settles after power-up.

Pull-in budget
--------------

``make budget`` runs the block benches and prints the architecture's pull-in estimate. The reworked
design's figures at tt (``python3 -m ilfq.budget --corners tt``, records/budget_tt.txt, schematic)
stand beside the first cut's, which come from the first cut's own runs where there were any:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - First cut, tt
     - Reworked, tt
   * - V_pk (pd-null)
     - 49.5 mV
     - 90.7 mV
   * - K_PD
     - 51.2 mV/rad
     - 101.3 mV/rad
   * - Offset at the PD output, 4 sigma of 30 seeds
     - not measured (29 mV sigma estimated by arithmetic)
     - 18.4 mV (mean 2.5 mV)
   * - OTA gm, simulated DC gain
     - 4.3 mS, about 16
     - 5.2 mS, 10.1
   * - R_Z, C_L
     - 300 ohm, 24 pF
     - 70 ohm, 60 pF
   * - Path lag at the 4 % beat with sampling, 10 / 12 GHz
     - not measured (80 to 90 degrees at a 2 % beat by reading)
     - 95 / 101 degrees
   * - Kvco at 4 f_inj
     - 8.1 %/V (11 GHz, tone-off sweep)
     - 41 %/V at 10 GHz, 54 %/V at 12 GHz
   * - f_L with the control held
     - not measured (the lockrange bench stopped)
     - not measured (the centre tone did not lock with the control held)
   * - K = f_L + K_P cos(phi), 10 / 12 GHz
     - not computed
     - -0.07 / -0.19 % (f_L taken as zero)
   * - Predicted pull-in
     - about 1 % on transistors
     - 0 % (K negative, offset cost 14 to 18 %)

The budget predicts no pull-in, yet on transistors the loop pulls in from 4 % at tt and slow. The
budget's model is the injection's beat average driving an integrator. With Kvco near 50 %/V and K_PD
near 100 mV/rad the tracking loop is a phase-locked loop in its own right, which acquires at whichever
null its polarity makes stable (the old wiring locked too, at the injection's anti-phase point), so the
budget does not describe what the transistors do. The model of the next stage has to include that
phase lock. The budget was run at tt only, with C_L at 60 pF. With 30 pF the path lags about 3 to 5
degrees more at the beat (loop-ac: 97 to 102 degrees at 10 GHz and 102 to 109 degrees at 12 GHz over
tt, slow and fast), so K stays negative and the prediction stays at zero.

The budget on the present cells at tt, slow and fast (``make budget``, records/budget.txt, schematic)
bears this out. The lag with sampling is 97 to 102 degrees at 10 GHz and 102 to 109 degrees at 12 GHz,
so K lies between -0.25 and +0.10 %. The offset at 4 sigma is 16 to 20 mV, and its cost in pull-in
(7 to 21 %) exceeds the square-root term everywhere, so the predicted pull-in is zero at every corner
and band. The lock range with the control held now has figures at every point (0.06 to 0.25 %), below
the 0.30 to 0.40 % target, and at fast, 10 GHz it is 0.06 %. V_pk at fast is 57 mV against 120 mV.

Layout
------

The PD, the loop filter and the OTA are drawn by one gdstk script (``make gds``, layout/gds.py) from
the kit's own PCells, which KLayout makes one at a time (layout/pcell.py). Placement and wiring are
the script's own. Each cell has an analog configuration of its own (signoff/ilfq_pd.toml,
ilfq_lpf.toml and ilfq_ota.toml) with DRC in the kit's KLayout deck, LVS, capacitance extraction and
one row on the cell alone, and signoff/ilfq.toml simulates all three from their extraction in every
row, with each transistor's fingers merged back into one device (see the failures below). The VCO, the injector and the bias cell stay schematic. Pictures: doc/layout_ilfq_pd.png,
doc/layout_ilfq_lpf.png and doc/layout_ilfq_ota.png (``make layout-png``).

.. list-table::
   :header-rows: 1
   :widths: 14 18 14 54

   * - Cell
     - Size
     - Wiring
     - Floorplan and matching
   * - ilfq_pd
     - 69.0 x 107.1 um (7391 um2)
     - 440 fF
     - The two paths are mirror images about the replica, which sits on the axis between the
       switches. Its collector bar feeds both switch sources alike on Metal2. The switch gate MIMs
       and resistors and the loads are mirrored too. The loads, the gate resistors and the bias
       dividers lie under the MIMs whose bottom plates are on VSS, the loads under the 30 um bypass.
       The offset trim's steering pairs sit between the loads just above the outputs, mirrored,
       and its unit row, pin buffers and reference sit above the PD.
   * - ilfq_lpf
     - 24.1 x 10.6 um (257 um2)
     - 15 fF
     - The two paths are one drawn RC ladder placed twice, so they are identical, not mirrored.
       Each MIM's top plate goes out on TopMetal1 and down to Metal1 beside it, and the bottom
       plates are joined on Metal5 to VSS.
   * - ilfq_ota
     - 144.8 x 173.2 um (25079 um2)
     - 141 fF
     - The pair and the mirror are rows of twelve ng=2 units in an ABBA ABBA ABBA pattern with a
       dummy at each end, the tail's diode sits in the middle of the eight tail units, and the pair's
       two drain buses run either side of its tail bus at equal length. C_L is four 70.5 um MIMs
       below the rows (a MIM may not exceed 5625 um2), so the schematic now has four in parallel
       with the same total.

The wiring that extraction adds on the nodes that the loop is sensitive to (signoff extract, Magic,
capacitance only):

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Node
     - Wiring
     - Mostly
   * - VDP, VDN (PD outputs)
     - 10.2 fF each
     - 4.2 fF to the switches' common source, inside the interleaved fingers, 2.2 fF to VSS, and
       the rest to the trim's drains and gate lines (5.6 fF each before the trim)
   * - filter middle nodes, outputs
     - 4.0 fF, 3.7 fF each
     - to the neighbouring node and to VSS; the inputs carry 0.45 fF
   * - OTA inputs
     - 7.8 and 8.0 fF
     - 2.0 fF between the two buses, after they were moved 0.6 um apart (3.8 fF before)
   * - OTA mirror node
     - 23 fF
     - 11 fF to VDD and 7 fF to the tail
   * - VCTRL inside the OTA
     - 21 fF
     - 8 fF to the tail and 7 fF to VDD

The schematic estimated 3 fF on each PD output. The PD output pole is set by the 2.4 kohm loads
against about 195 fF, most of it the OTA pair's gates. Before the trim the drawn wiring moved it by
about one percent. On the loop-ac bench at tt the extracted PD's pole is now 329 MHz, against
347 MHz before the trim and 342 MHz for the schematic with the trim.

Each cell's own row on its extraction, fingers merged (the CI run on a clean clone, tt / slow /
fast), against the schematic (``signoff sim CONFIG BENCH --schematic``):

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Row
     - Extracted
     - Schematic
     - Limit
   * - lpf_pole, each path from an ideal source
     - 43.0 / 37.3 / 50.3 GHz
     - not run
     - at least 3 GHz
   * - ota_mirror_pole
     - 3.52 / 3.51 / 3.56 GHz
     - 2.99 / 3.01 / 3.01 GHz
     - at least 3 GHz
   * - pd_null_error, 11 GHz, 30 degree steps
     - +3.3 / +0.3 / +7.5 deg
     - +9.9 deg at tt (no wire loads)
     - within +-15 deg

The OTA's mirror pole reads higher on the extraction than on the schematic, because Magic writes the
transistors with pre_layout=0. That takes out the kit's estimated contact and overlap capacitance and
leaves the extracted wiring in its place. Giving the schematic's ng=12 devices the drawn drain areas
alone lowered the pole to 2.94 GHz at tt, so the difference is the model switch, not the drawing.

How the fingers are written matters as much as the wiring. On Magic's netlist, each finger a
transistor of its own, the mirror pole was 3.07 to 3.12 GHz and the PD's null -9.5, -10.2 and -5.9
degrees at tt, slow and fast (the cells' configurations before the fingers were merged). Merged, as
the schematic writes them, they are 3.51 to 3.56 GHz and, with the offset trim drawn, the null is
+3.3, +0.3 and +7.5 degrees. The kit's model divides some per-device terms by ng (its outer fringe
capacitance among them), so a finger written as ng=1 carries them whole. The merged netlist is the
one that every row simulates.

On Magic's netlist the extraction moved the PD's null about 20 degrees of output phase earlier at
every corner, from +9.9 to -9.5 degrees of the injector's in-phase point at tt. Runs of four theta
points at tt split
it into the extracted junction areas of the switches (-4.2 degrees), pre_layout=0 on the switches
(+11.7 degrees) and the wiring capacitance (-14.4 degrees, mostly on the switches' common source).
K_PD on the extraction is 102, 127 and 65 mV/rad at tt, slow and fast with 15 degree steps (the PD's
configuration run before the fingers were merged), against 120 mV/rad in the budget. The null row steps by 30 degrees to keep its CPU time down, and its K_PD
then reads about a tenth low (92 mV/rad at tt), so K_PD is printed for these notes and gates
nothing.

What the extraction did to the macro's rows (CI run of the previous commit on the schematic, against
the CI runs of the drawn cells, 10 / 11 / 12 GHz): lock_typical went from 0.12 to 0.15 degrees, and
lock_drift from 0.19 / 0.76 / 1.42 to 0.30 / 0.98 / 1.66 degrees at tt, from 1.71 / 3.08 / 4.52 to
2.01 / 3.45 / 4.76 degrees at slow and from 0.41 / 0.48 / 0.38 to 0.39 / 2.34 / 0.34 degrees at fast.
The spur improved at 11 and 12 GHz by up to 4.6 dB (-47.2 against -42.6 dBc at tt, 12 GHz) and
stayed within 0.3 dB at 10 GHz (-40.2 dBc at fast). The trimmed VCTRL moved by 0.2 points of VDD
or less, except at fast, 11 GHz (49.3 to 52.1 %). Swing moved by less than 1 %, power and the
largest HBT voltage not at all, and lock_mismatch fell from 0.21 to 0.13 degrees at most. Every row met before is met, and slow at
12 GHz, 0.24 degrees from its 5 degree limit, has the least margin. We have not traced which part of
the extraction moved each row.

Failures met while drawing:

* The filter's VSS via stack overlapped the Metal1 wire from its first capacitor to the resistor
  node, and LVS found the node shorted to VSS. The stack moved onto a tab below the bottom plate.
* Via arrays over three by three broke V1.b1 to V4.b1, which want 0.29 um between vias in such an
  array. Every via array now keeps 0.29 um.
* The DRC deck knows an npn13G2 and its emitter by the PCell's text labels (layer 63), which the
  script removed from every device, so it reported nSDB.e at the replica's base contact. HBT cells
  keep those labels now. The npn's Metal1 enclosed its contact bars by only 0.04 um (CntB.h1), so
  Metal1 is added over its collector and base bars.
* The MIM PCell's top plate is inset by an amount that changes with size (0.08 um at 11.5 um, 0.40 um
  at 26 um, -0.04 um at 10 um), and an assumed inset broke TM1.b. The plates are read from the PCells.
* Magic's netlist keeps the replica's name but drops selft=0 and dtemp=0.7, which would switch its
  self-heating back on in every whole-circuit row. ``make extract`` puts them back from the schematic
  (layout/extracted.py) and the configurations take that netlist through their ``extracted`` key.
  The PD's null bench ran on the netlist without them too, within 0.1 degree at tt and slow.
* Magic writes each finger as a transistor of its own, dummies included, so the OTA's seven
  transistors became 78 and the PD's switches sixteen. The first sign-off run on these netlists took
  14 to 22 CPU-minutes a lock point instead of 5 to 7, and two points ran past the bench's 25 minutes
  (slow, 11 GHz, and fast, 12 GHz). ``make extract`` now merges fingers that share all four nets
  and their length into one transistor with the widths, junction areas and perimeters summed and ng
  counting them, and drops dummies whose terminals are all on one net. Every extracted capacitor is
  kept. The lock bench at tt then took 5.9, 7.8 and 6.6 CPU-minutes at 10, 11 and 12 GHz
  (``signoff sim signoff/ilfq.toml lock --corner tt``); at 11 GHz the trim read VTEST 0.599 V at
  code 7, a hair under mid-rail, and ran a third code.
* The same lock bench on the schematic (``--schematic``, the PD now without its wire loads) stopped
  at tt, 10 GHz, 37 ns into the trim's first run, with 'timestep too small' in the replica's VBIC
  model, while the extracted PD ran that point through. The class-C HBTs' time-step failures are
  not gone, only rarer. The main job (``make lock``) and the block benches now take the drawn cells'
  extraction where ILFQ_EXTRACTED names them, as the rows do.
* The PD schematic's estimated wire loads (3 fF on the replica's collector, its base and both
  outputs) are ideal capacitors, which LVS refuses. They are gone from the schematic, because every
  row now simulates the extraction in their place.

The model
=========

``ilfq/model.py`` is the behavioural model of the injection lock and the tracking loop, and
``ilfq/model_bench.py`` is its command bench. At each corner and band the bench makes its own block
runs on signoff's header and netlist (the drawn PD, filter and OTA from their extraction). From them
the model works out the rows pull_in, phase_noise and ftl_stability and prints each term it adds up.
Nothing is carried over from an earlier run.

.. list-table::
   :header-rows: 1
   :widths: 26 44 30

   * - Block run (deck)
     - What the model takes from it
     - CPU at tt, 11 GHz
   * - VCO with its loads, tone absent (model_vco.sp)
     - f0, R_p, C, L and Q of the loaded tank with the tail off, and the tank impedance at 3, 4 and
       5 f_inj. It also gives the noise factor of the pair (short-circuit noise with the tail on against
       off), the swing, and the free-running frequency against VCTRL from an up and down ramp. Last, the
       capacitance that VCTRL sees while the VCO runs.
     - 12 s
   * - PD and injector with the tank driven at 12 phases (model_pd.sp, model_class_c_noise.sp)
     - The PD characteristic over a turn. The injector's current at 4 f_inj over the turn, with the
       tank-driven part taken out by a tone-off run, and its in-phase point. Also i3, i5, the PD's
       current into the tank at 3 and 5 f_inj, and the ripple at f_inj at the null. The class-C
       devices' collector noise (.noise at the pulse peak, weighted by the duty) is an estimate and
       is labelled as one.
     - 32 s
   * - Loop path through the top level, tone absent (model_path.sp)
     - VCTRL per volt of PD output from 1 kHz to 30 GHz through the top level's wiring. This gives
       the loop's polarity, the PD output pole, and the transfer from VDN - VDP to VCTRL at f_inj.
     - 1 s
   * - OTA (ota_dc.sp, ota_ac.sp)
     - The large-signal transfer with the output held at mid-rail, gm, A, the output swing, R_Z, C_L,
       the OTA's capacitance on VCTRL and the mirror pole.
     - 1 s
   * - 30 mismatch samples (model_offset.sp, model_ota_offset.sp)
     - PD and OTA offset at VDN - VDP. The sigma gives the +-4 sigma starts of the pull-in.
     - 45 s
   * - Noise of the PD loads, filter and OTA (loop_noise.sp)
     - v_n at 1 MHz, referred to the PD output.
     - 0.3 s

The equations are these:

* **Injection.** The output phase theta against four times the tone follows
  d theta / dt = 2 pi (f_free - 4 f_inj + P(theta)). Here P is the injection's pull,
  (f0 / 2Q) (I_q / 2) / I_osc, with I_q the measured injected current's part in quadrature with the
  oscillator's own current and I_osc = V / R_p. For a current of fixed size P = -f_L sin(theta), which
  is Adler's relation.
* **Tracking loop.** The PD's sample of v_pd(theta) plus the offset is held for each tone period. It
  goes through the PD output pole and the OTA's measured transfer, less the leak (VCTRL - v_mid) / r_out,
  then the mirror pole and the VCTRL node (C_v against R_Z and C_L). VCTRL sets f_free through the
  measured curve and stops at the OTA's output swing. The filter's sections (7 GHz with the OTA's
  input) are taken as wires.
* **Pull-in.** The loop starts at its rest, VCTRL where the OTA carries no current with the PD at its
  mean over a turn plus the offset. The tone is set so that four times it lies 4 % above and 4 % below
  the free-running frequency there, at +4 sigma and at -4 sigma of offset. The model integrates for
  400 ns (fourth-order Runge-Kutta, 16 steps a tone period) and judges lock as the lock bench does. The
  row's figure is the slowest of the four starts, and a start that never locks prints as 400 ns.
* **Lock point and margin.** The lock point is the stable root of f_free(VCTRL(theta)) - f_out +
  P(theta) = 0, with VCTRL where the OTA carries no current. The loop gain there is
  P(s) / (s - 2 pi P'(theta)), with P(s) = -2 pi Kvco v_pd'(theta) H(s) exp(-s T_inj / 2) and H the
  path run. The phase margin is taken where its magnitude crosses one, in lock and with the
  injection absent.
* **Spur.** Four terms per sideband, added as magnitudes:

  * the injector's 3rd and 5th harmonics through the tank impedance;
  * the PD's kick through the same;
  * the ripple's FM, Kvco V_r / (2 f_inj);
  * the residual free-running offset, df / f_inj, from the sawtooth that the offset leaves between
    pulses.

* **Phase noise at 1 MHz.** Each source passes its own closed-loop transfer:

  * the tone times four through (P + w_L) / (s + P + w_L);
  * the injector's timing through w_L / (...);
  * the replica's timing and v_n / K_PD through P / (...);
  * the oscillator's Leeson noise through s / (...).

The model's tests (tests/test_model.py) check each of these on a loop whose answer is known. The
bench's readers have tests of their own.

Rows on the present cells
-------------------------

The model at every corner and band in the CI run of this version (``signoff run signoff/ilfq.toml``,
extracted PD, filter and OTA) meets phase_noise and misses pull_in and ftl_stability everywhere.

.. list-table::
   :header-rows: 1
   :widths: 30 23 23 24

   * - Model, 10 / 11 / 12 GHz
     - tt
     - slow
     - fast
   * - phase_noise, dBc/Hz (limit -125)
     - -127.6 / -127.6 / -127.6
     - -127.6 / -127.6 / -127.6
     - -127.5 / -127.5 / -127.5
   * - ftl_stability, phase margin in lock, deg (limit 45)
     - 33.9 / 29.8 / 27.4
     - 31.1 / 25.8 / 23.6
     - 41.7 / 39.2 / 36.4
   * - starts of the pull-in that lock within 400 ns, of 4
     - 2 / 2 / 3
     - 2 / 2 / 2
     - 2 / 2 / 2
   * - lock range, one-sided, %
     - 0.253 / 0.244 / 0.241
     - 0.247 / 0.234 / 0.227
     - 0.257 / 0.253 / 0.252

Each start lies exactly 4 % from its own rest, and the rest moves by A times the offset, 0.13 to
0.22 V of VCTRL at 4 sigma (14 to 19 mV, A of 9 to 12). The starts that fail are those that must then
take VCTRL further out, into the flat ends of the varactors' tuning curve, where 4 % needs a large swing
of VCTRL against the OTA's leak. At tt and slow they are +4 % at -4 sigma and -4 % at +4 sigma. At fast
both starts at +4 sigma fail, because there the rest sits at 0.80 V already with no offset (the OTA's
balance point at 0.77 V). This is the rest-point problem of the architecture's pull-in section, which
the next design takes on.
The margin is set by a crossover near K_P (93 to 248 MHz) against the 378 MHz PD output pole, the
integral zero and the sampling, as the architecture's arithmetic said. The phase noise is almost all
the tone times four (-128.0 dBc/Hz). The replica's timing (-140.4 to -141.1) and the loop's own noise
(-140.4 to -143.8) come next, and the injection and the loop hold the oscillator's own noise to
-165 dBc/Hz and below. The model's CPU was 1.59 to 1.78 CPU-minutes of ngspice a point, with about 6 s
of its own.

Pull-in, model against transistors
----------------------------------

``make pull-in`` (records/pull_in.txt, schematic, the cells before the offset trim) first finds the
loop's own rest at each corner and band: the whole circuit from power-up with the tone about 9 % from
the free-running frequency (and clear of the 3.5 and 4.5 ratios, which caught the loop in some tries),
VCTRL's tail fitted with one exponential over 60 to 250 ns, and the frequency measured there with the
tone on. The rests sit at 0.63 to 0.65 V at tt, 0.54 to 0.55 V at slow and 0.75 to 0.76 V at fast,
1 to 2 % below the band centres at slow and 3 to 9 % above them at tt and fast, and the loop's own
tone-on frequency is 1.2 to 3.4 % above the tone-off sweep at the same VCTRL. Each start then runs from power-up with VCTRL and the loop capacitor at that
rest and the tone set so that four times it lies 4 % above or below the rest's frequency. Some of
those tones lie above 3.0 GHz (up to 3.39 GHz at fast, 12 GHz), because the rests sit high there.
``make model-pull-in`` (records/model_pull_in.txt) starts the model at the same rest, with the offset
that rests the model there and its tone 4 % from its own frequency at that VCTRL.

.. list-table::
   :header-rows: 1
   :widths: 22 14 12 28 24

   * - Corner, band
     - Wiring
     - Start
     - Transistors
     - Model
   * - tt, 10 GHz
     - as built
     - +4 %
     - 154 ns
     - 116 ns
   * - tt, 10 GHz
     - as built
     - -4 %
     - 46 ns
     - 69 ns
   * - tt, 11 GHz
     - as built
     - +4 %
     - 66 ns
     - 93 ns
   * - tt, 11 GHz
     - as built
     - -4 %
     - 49 ns
     - 66 ns
   * - tt, 12 GHz
     - as built
     - +4 %
     - 65 ns
     - not locked
   * - tt, 12 GHz
     - as built
     - -4 %
     - 44 ns
     - 136 ns
   * - slow, 10 GHz
     - as built
     - +4 %
     - 66 ns
     - 54 ns
   * - slow, 10 GHz
     - as built
     - -4 %
     - 59 ns
     - 78 ns
   * - slow, 11 GHz
     - as built
     - +4 %
     - 67 ns
     - 53 ns
   * - slow, 11 GHz
     - as built
     - -4 %
     - 45 ns
     - 69 ns
   * - slow, 12 GHz
     - as built
     - both
     - no rest
     - not run
   * - fast, 10 GHz
     - as built
     - +4 %
     - not locked (-2.3 %)
     - not locked
   * - fast, 10 GHz
     - as built
     - -4 %
     - 130 ns
     - not locked
   * - fast, 11 GHz
     - as built
     - both
     - no rest
     - not run
   * - fast, 12 GHz
     - as built
     - +4 %
     - 196 ns
     - not locked
   * - fast, 12 GHz
     - as built
     - -4 %
     - 60 ns
     - not locked
   * - tt, 10 GHz
     - PD crossed
     - +4 %
     - not locked (-0.9 %)
     - not locked
   * - tt, 10 GHz
     - PD crossed
     - -4 %
     - 142 ns
     - not locked
   * - tt, 11 GHz
     - PD crossed
     - +4 %
     - not locked (-3.5 %)
     - not locked
   * - tt, 11 GHz
     - PD crossed
     - -4 %
     - 49 ns
     - not locked
   * - tt, 12 GHz
     - PD crossed
     - +4 %
     - not locked (-3.8 %)
     - not locked
   * - tt, 12 GHz
     - PD crossed
     - -4 %
     - 41 ns
     - not locked

From the rest, tt and slow lock from both sides at 10 and 11 GHz and tt at 12 GHz, within 44 to
154 ns. Fast locks from three of its four starts, in up to 196 ns. Two points found no rest: the PD
replica's VBIC model stopped the slow, 12 GHz rest run at 191 ns, and the fast, 11 GHz tail did not
fit one time constant (its first two thirds settled 10 mV from the whole). With the PD outputs crossed
the starts from above do not lock, but those from below do, in 41 to 142 ns. So from below the crossed
loop still acquires, at the injection's anti-phase point, as the old record found. The loop's
polarity is not yet what decides pull-in from below. A drop of the tone for 100 ns at tt, 11 GHz, once
locked, leaves the output 4.05 % off, and the loop locks again 37 ns after the tone returns.

The model agrees on lock or not at 13 of the 20 starts that ran on both. Where both lock its times are
24 % shorter to 209 % longer (tt, 12 GHz from below: 136 against 44 ns), against the 30 % that it must
meet before it stands in for the transistors. It locks from no start at fast and from none with the
PD crossed, where the transistors lock from five. We read three things the model lacks from the
record. The loop's frequency with the tone on is 1.2 to 3.4 % above the tone-off curve that the model
uses, so its tuning curve differs during the pull-in. The transistor runs start at power-up, where the
PD's outputs sit near VDD until the replica's base comes up and the OTA kicks VCTRL (the early
offsets at 5 to 15 ns differ from the starts by up to 1.8 %). And at fast the rest lies on the upper,
flat part of the tuning curve, where the model's Kvco from the tone-off sweep is lowest. The tone-on
curve and the power-up transient are the next changes to the model, and the model is not yet used as
the transistors' stand-in.


Injection weaker away from its in-phase point
---------------------------------------------

With Adler's fixed current (the injector's 162 uA at its in-phase point) the model's lock range at tt,
11 GHz was 0.291 %, 35 % above the 0.216 % that the lockrange bench measures on transistors with the
control held, against the 20 % that the agreement row allows. The sweep shows why. The injected
current is 162 uA at the in-phase point but 135 to 140 uA at +-90 degrees, where the lock-range edges
lie, because the pulse meets the tank at another phase there. The model's pull is now the measured
quadrature current over the turn (trigonometric interpolation of the 12 points) in place of
-f_L sin(theta). It gives edges of -0.239 and +0.249 % at tt, 11 GHz, a one-sided 0.244 %, and the
same pull drives the pull-in, the lock point, the margin and the noise transfers.

The PD also puts a current into the tank at 4 f_inj with the tone on, 58 uA differential beyond its
tone-off part. It sits at +78 degrees to the tank voltage at every phase of the turn. It is therefore
a change of the PD's load on the tank with the tone on (its switches' gates see another operating
point), not an injection, and the model leaves it out of the pull.

In-phase point: two ways to read it
-----------------------------------

The PD's null row (signoff/ilfq_pd.toml) takes the injector's in-phase point from the pulse's
tone-rate timing and puts the null within +-15 degrees of it (+3.3 degrees at tt). The model takes it
from the injected current at OUTP with the tank-driven part taken out, as Adler's relation needs it.
That places the in-phase point 28 degrees later at tt, so the model's null error is -21 to -35 degrees
over the corners. The tank-driven part is five times the injection (3.6 mS through the 330 ohm feed and
220 fF), and its change with the tone on bounds the error of removing it at about +-8 degrees, which
does not explain 28. We have not run a whole-circuit check of which reading is right. The model's lock
point sits at -17 to -31 degrees of Adler's angle, so the injection carries a steady pull of
0.1 % in lock. That pull is the model's residual-offset spur term (-46 to -47 dBc).

Design point for pull-in from the rest
--------------------------------------

``make design-point`` (records/design_point.txt, block runs on the extracted PD, filter and OTA) takes
the model's loop at tt, slow and fast, 10 and 12 GHz, and changes one factor of the budget at a time,
then a grid about the chosen point. Each variant is judged from the trimmed rest: the offset is set so
that the unlocked loop rests at its locked VCTRL, the tuning curve is moved so that mid-rail runs at
f_out (as the band trim aims), and the rest error after trim is 2 mV at 4 sigma. The six starts are 4 %
above and below with rest errors of 0 and +-4 sigma, 300 ns each. The small-signal path is rebuilt from
the state equations' own parts (PD pole, gm with half its current through the mirror's pole, R_Z, C_L,
the VCTRL node and the OTA's output resistance), which differs from the measured path by 0.8 to 2.9 dB
and 12 to 21 degrees at most up to 1 GHz, and by about a degree of margin at the present point.

A point meets the design targets when all six starts lock within 150 ns, K_P is 180 MHz or less, and the
phase margin is at least 50 degrees in lock and 40 with the injection absent.

.. list-table:: Design point on the model (records/design_point.txt)
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Point, tt / slow / fast
     - K_P, MHz
     - lag at 4 %, deg
     - PM lock, deg
     - PM free, deg
     - starts locked, of 6
     - worst pull-in, ns
   * - 10 GHz, present cells, trimmed
     - 129 / 151 / 90
     - 96 / 98 / 94
     - 32 / 29 / 36
     - 25 / 22 / 26
     - 4 / 4 / 4
     - none / none / none
   * - 12 GHz, present cells, trimmed
     - 164 / 192 / 116
     - 101 / 103 / 100
     - 27 / 21 / 35
     - 21 / 16 / 26
     - 3 / 3 / 4
     - none / none / none
   * - 10 GHz, PD pole 2 GHz alone
     - 185 / 227 / 121
     - 61 / 59 / 62
     - 52 / 51 / 50
     - 45 / 45 / 41
     - 6 / 6 / 6
     - 41 / 36 / 66
   * - 12 GHz, PD pole 2 GHz alone
     - 258 / 323 / 172
     - 63 / 62 / 65
     - 50 / 46 / 52
     - 44 / 42 / 44
     - 6 / 6 / 6
     - 32 / 29 / 48
   * - 10 GHz, chosen: R_Z 45 ohm, C_L 60 pF, V_pk x 1.3 at fast
     - 121 / 138 / 112
     - 56 / 56 / 56
     - 61 / 60 / 61
     - 51 / 51 / 50
     - 6 / 6 / 6
     - 90 / 86 / 97
   * - 12 GHz, chosen: R_Z 35 ohm, C_L 60 pF, V_pk x 1.3 at fast
     - 133 / 155 / 126
     - 59 / 59 / 59
     - 58 / 57 / 58
     - 48 / 49 / 48
     - 6 / 6 / 6
     - 86 / 83 / 95

The trim alone leaves the loop where it was: its path lags 94 to 103 degrees at the 4 % beat, so
K = f_L + K_P cos(phi) is near zero or negative, and two to three of the six starts fail at every point.
The PD's output pole is the lever that matters. At 2 GHz the lag falls to about 60 degrees and every
start locks within 66 ns, but K_P then rises to 172 to 323 MHz (the pole no longer cuts the path at the
beat), and the margin stays near 45 to 52 degrees. R_Z brings K_P back under 180 MHz, and C_L at 60 pF
moves the integral zero down to give the margin back. That costs pull-in time through the OTA's leak
(C_L A / gm, 112 to 128 ns), so the chosen point pulls in within 83 to 97 ns rather than 30 to 70.
Because K_P grows about as f cubed across the bank, R_Z steps with B3 (45 ohm for the 10 GHz codes,
35 ohm for 11 and 12 GHz). At fast the present V_pk (57 mV) leaves 10 GHz at 158 to 209 ns, so V_pk
there must rise by about 1.3 times, while slow, 12 GHz must not rise (201 MHz of K_P at 1.3 times): the
PD's spread over the corners must shrink to about 1.5 times, as its budget line says.

The record also ran the chosen point with the OTA's gm following the corner (0.55 and 1.6 times tt's at
slow and fast), which a tail set for VSG = VDD/2 gives. With C_L at 60 pF slow then pulls in within 191
to 300 ns, beyond the 150 ns target, and fast, 12 GHz needs up to 192 MHz of K_P before its V_pk rises. A first OTA with
such a tail held its balance point within 8 mV of VDD/2 at every corner and over -20 to 85 C and the
supply (ota-balance bench, schematic), with gm of 2.4, 5.4 and 8.3 mS at slow, tt and fast. On the
design point's loops with those figures (gm 0.46 and 1.69 times, A 10.4 and 8.1, V_pk 1.3 times at
fast, R_Z 35 and 50 ohm, C_L 30 to 60 pF; a development run of ilfq.design_point, not recorded) slow
pulled in within 140 to 300 ns and fast, 12 GHz needed 209 to 294 MHz of K_P, so no R_Z and C_L of that
grid met all three corners. It was drawn and passed its cell's
sign-off, but it was not taken. The balance point must track the locked VCTRL over temperature and
supply at each process while gm stays within about 20 % over the corners, and the offset trim takes out
the process part.

A second bias aimed at that. The locked VCTRL at code 6 (11 GHz) follows 54 to 61 % of a supply step,
rises 0 to 18 mV from -20 to 85 C and moves +39 and -47 mV at ss and ff against tt (vco_tune searches
at tt, ss and ff over -20, 27 and 85 C and 1.14, 1.2 and 1.26 V, schematic). A tail of 7.5 x
(VDD - VBE - 60 mV) / 3.5 kohm, with an rsil share in the resistor to set its temperature slope and an
npn mirror, follows that. It held (V_bal - V_lock) / A within -0.8 to +0.7 mV at tt over the
temperature and supply grid, against -3.4 to +4.9 mV for the present OTA, with gm 4.2, 5.2 and 6.2 mS
at slow, tt and fast. At ss and ff it drifts -2.1 to +2.1 mV, against the 1.5 mV that the rest error's
budget leaves after half a trim step, because A falls about 13 % from 27 to 85 C at every process and
the balance point still sits 75 to 80 mV from the lock point there. Closing that needs the tail current
to follow the corner, which is what broke gm in the first bias. It was not drawn or taken. Both biases
are kept, with their benches, on the branches ota-balance and ota-balance-2 of this repository.

Block runs that needed care
---------------------------

* **Empty parameter line.** A block deck with no overrides got an empty ``.param`` line before
  ``.end``, and ngspice 45 then stopped now and then with "failed to parse .func" (3 runs in 40 of
  the OTA's deck, none in 60 without the line). Such a deck now gets no line.
* **CPU of runs made side by side.** The runner took each run's CPU as the change in all children's
  usage over the run, so two runs at once counted each other (70 s read against 36 s). Each run's
  CPU is now read from its own process.
* **Slow tuning path.** About a tenth of any VCTRL step reaches the frequency only through the
  varactor gates' common mode, which settles through the gate bias network with a time constant near
  17 ns. The tank bench's ramps therefore correct each period's control by the gates' departure from
  their bias (weight 0.89 to 0.90) and average the up and down ramps. Against held points at 0.48,
  0.60 and 0.72 V the curve agrees within 0.04 %. The same network is where the varactor gate bias
  creeps after power-up (the divider's midpoint and the gate bias fall by 9 and 16 mV over about
  16 ns at tt). This is the cause that the lockrange bench's notes left open, found but not mended.
* **Held lock range.** In held runs from power-up the free-running frequency keeps moving (0.7 % over
  60 ns at tt). The lockrange bench's tone therefore follows a cubic fitted to that creep, and its
  drift is judged against the tone's own phase. The bench now prints a figure at tt and fast. At slow
  its centre tone still does not lock within its runs (drift 8 degrees), and neither row needs slow.
* **Loaded tank.** The loaded tank's Q is 5.3 to 5.6 at 10 to 12 GHz (R_p 160 to 174 ohm differential),
  not the coil's 12. The injector's feed behind 220 fF and the PD's gate caps load each tank node.
* **Time step.** Gear at a 2 ps step reads an ideal 11 GHz LC tank 0.62 % low. Every transient
  frequency in the project carries this error, while the AC f0 does not.
* **R_Z fault.** The fault with R_Z shorted must short it in the OTA's schematic too, because
  ``signoff extract`` refuses a layout that LVS does not match, and the model then never sees it.
