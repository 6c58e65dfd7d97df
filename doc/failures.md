# Design failures met, with cause and fix

Each entry names the run that showed it. Runs named "scratch" were plain ngspice decks in a work
folder under build/ (not committed); the others are the project's benches.

1. **The coil made no noise.** Cause: a resistor whose value is an instance expression with
   `temper` becomes a behavioural source in ngspice, and behavioural sources are silent in
   `.noise`. Shown by the test `test_coil_resistors_make_thermal_noise` (0 against 4kT Re(Z)).
   Fix: every value of the coil sits in a `.model` card whose parameter follows `temper`; the
   element stays a plain linear one. The test now passes.
2. **The coil's inductors stalled the transient.** Cause: the same rewrite turns a `temper`
   inductor into a behavioural one, which doubled the run time and ended a scratch loop run at
   212 ns with "timestep too small" on its inner node. Fix: the `.model` cards of entry 1.
3. **The seeded tank noise made every transient eight times slower.** Cause: trrandom with 10 ps
   steps puts a breakpoint every 10 ps (scratch: 13,415 time points in 30 ns against 1,570
   without it). Fix: 50 ps steps at 0.45 uA rms, the same 4.5 pA/rtHz density up to 10 GHz.
4. **A bench parameter named `band` broke the band cell.** Cause: ngspice substitutes a subcircuit
   parameter wherever its name appears in the expanded subcircuit, the nested cell name `band`
   too. Fix: the fixture's parameters are `code`, `vt`, `t_en`, `vsup`.
5. **The tail started 950 ns after EN** (scratch loop run, no preset). Cause: the 5T ota slews the
   tail gate's 20 pF at 20 uA, 1 V/us, as design-review DR-1 foresaw. Fix: the PRE preset from
   a replica diode carrying 25 x IREF for 35 ns.
6. **The preset did nothing in the whole VCO** (run bench, tt, first run: the gate reached only
   0.88 V and the tank started at 256 ns). Cause: VBN carried 2.5 pF of mirror gates (the
   buffer's 100u/1u sinks and the 50u/1u preset sink) and rose at IREF's 20 uA, about 60 ns.
   Fix: buffer sinks at 20u/0.13u and the preset sink at 25u/0.5u, about 0.3 pF on VBN.
7. **The swing settled 55% high** (scratch loop run: 1.39 V against A_nom 0.9 V). Cause: the
   peak detector rises about 0.25 to 0.35 V per volt of differential swing, not 0.45 as sized;
   VSET's shift Iset x Rset was 0.41 V. Fix: Rset 10.8 kohm (0.22 V).
8. **ss, -25 C, 1.08 V never oscillated** (run bench, ss corner: envelope 48 uV at 800 ns). Cause:
   the first ota had an NMOS input pair; VSET sat at 0.40 V there, which left its 20 uA tail no
   headroom, so it could not pull the tail gate down (0.2 V/us). Fix: a PMOS input pair in weak
   inversion with an NMOS mirror load; the same run then started in 51 ns.
9. **The swing still drifted after the FAST phase** (run bench, tt: the validity guard refused a
   run whose envelope rose 3.3% over its last 100 ns). Cause: the fast loop had not settled when
   FAST ended (the NMOS-input ota's low gain and 1 V/us slew into 20 pF), and the slow loop then
   crept at (VG - G)/(RF CF). Fix: the PMOS-input ota and a 10 pF CF; the fast loop now holds
   VPK = VSET before FAST ends (run bench, ss and tt).
10. **The swing followed the corner** (run bench: -10.4% at ss, -25 C, 1.08 V; +12.4% at ff,
    125 C, 1.32 V; +1.5 to +4.6% at tt from -25 to 125 C). Cause: the detector conducts in short
    pulses near each peak while its replica carried the same current steadily, so the detector
    sat lower by about n Vt ln(Ipk/Iavg), which grows with temperature. Fix: the replica carries
    four times the detector's mean current (40 uA), and Rset is 13.3 kohm; the same three runs
    then gave -9.8% (ss), -0.4% (tt, 25 C) and +6.3% (ff).
11. **The spur floor read -73 dBc and the figure was refused** (spur bench, tt, 25 C, 45 um; gear,
    5 ps maximum step, 360 ns record, seeded noise on). Causes, measured one at a time in scratch
    runs: gear integration turns uneven steps into frequency noise; the seeded noise adds its own
    phase noise; a 360 ns record puts the 20 MHz measurement next to the carrier, where the loop's
    slow settling shows. Fix: trapezoidal integration in the spur decks, the seeded noise stopped
    at 300 ns (the fixture's t_quiet), a 450 ns record. The bench then read a floor of -108.4 dBc
    and a spur of -57.7 dBc (same point).
12. **The varactor tunes in the wrong part of VTUNE's range** (tune bench, tt: KVCO 327 MHz/V in
    band 3 and 467 in band 0, budget 150 to 300; RF cells' own deck: flat above VTUNE 0.6 V).
    Cause: in oscillation the tank's common mode is 0.42 to 0.46 V, not the 0.55 to 0.75 V the
    plan assumed, so the varactor's inversion edge sits at VTUNE 0.2 to 0.55 V. Not fixed yet:
    the varactor's gates want an AC-coupled bias well above the tank's common mode (a second cut).
13. **Loop noise sets the phase noise** (pn bench, tt: -79.4 dBc/Hz estimate against -110; the
    loop term alone is -79.4, the tank term -126.4). Cause: the slow phase crosses over near
    1 MHz (pm bench: fc_slow 0.95 MHz), not at 100 kHz or less: RF (0.5 Mohm) is only 2.4 times
    the ota's output resistance (about 0.2 Mohm), while the plan's 30 to 50 times lower crossover
    needs RF of 30 to 50 times it. The reference, bias and detector noise at the tail gate
    (110 to 140 nV/rtHz at 1 MHz) then reaches the amplitude, and through df/dA of -470 MHz/V it
    becomes phase noise. Not fixed yet: a slow phase that lowers the ota's gm (its bias) as well
    as inserting RF, or a second filter pole ahead of the tail gate, with the margin checked.
14. **The buffer drew 1.02 uA with EN low at ff, 125 C, 1.32 V** (buffer's own deck), just over
    the 1 uA budget. Cause: leakage of the follower and sink in series. Not fixed yet.
15. **The run bench stopped with "no such function as i"** (run bench, ss, 125 C, 1.08 V). Cause:
    the tail-current ammeter Vict sits inside the fixture's subcircuit, where ngspice names its
    branch v.xf.vict, so i(xf.vict) named no vector; the post script's own tests fed it a made-up
    record and never met the name. Fix: the deck and the post script read i(v.xf.vict).
16. **The preset left the tail at half its current when slow and hot** (run bench, ss, 125 C,
    1.08 V: 1.42 mA 30 ns after EN against 3.14 mA settled, -55%; design review DR-1 asks for
    30%; start-up 189.6 ns against 200). Cause: the preset is a fixed copy of IREF (25 x IREF
    through the replica, 2 mA nominal, less in the ss mirror), while the settled current
    doubles from cold to hot with the coil's resistance. Fix, part: MPS 39u instead of 25u;
    start-up at ss, 125 C is then 135.7 ns, and the preset reads +24% at -25 C and -32% at
    125 C (40u: +28% and -30.04%). No flat preset sits within 30% at both ends, so DR-1 stays
    missed hot (pending list); a preset that follows the coil's temperature is the fix.
17. **The tail current at 30 ns read 6.3 mA at ff, -25 C** (run bench's DR-1 figure, against
    2.1 mA settled). Cause: by 30 ns that corner oscillates, and one sample of the centre-tap
    current caught its 2 f0 ripple. Fix: the figure is the mean over whole carrier periods
    within about 2 ns of 30 ns; the same record then read 2.08 mA (-3.4% against the settled figure of that time, itself a sample mean: entry 20).
18. **The tune bench refused ss, 125 C** (tune bench: band 0, VTUNE 0.2 V, envelope drift 1.27%
    over the last 100 ns of 400 ns with the 25u preset; band 2, 1.15% with the 39u preset in
    CI; the guard allows 1%). Cause: the amplitude loop settles slowly
    there: after the preset the swing still creeps up for 300 ns or more (run bench, ss, 125 C:
    0.831 V at 330 to 380 ns against 0.845 V at the end, also with the stronger preset). The
    guard is right to refuse the point. Not fixed yet: the loop's settling at slow, hot corners
    comes with the corner work.
19. **The pm bench refused every 125 C point** (pm bench in CI: "the .op puts G at 0.6666 V, not
    within 1 mV of 0.7023 V" at ff, 125 C; 8.4 mV off at tt and 1.8 mV at ss). Cause: the .dc
    sweep that balances the ota ran in the slow phase, where leakage into the tail gate through
    the off switches (about 70 nA at ff, 125 C) drops across RF (0.52 Mohm), and the fast phase's
    .ac then found G 36 mV away. Fix: each phase is balanced by its own sweep with FAST forced
    as in its .ac. The leakage itself stays: the loop takes it up as an offset of VG.
20. **The run bench's settled currents read 3 to 8% low** (post script, tail current at tt,
    ss 125 C and ff -25 C; supply current 0.1 to 0.4% low). Cause: the settled means were
    means of the samples, and ngspice steps more finely where the currents turn, so the mean
    leaned towards one side of the 2 f0 ripple. DR-1's preset error at ss, 125 C read -29.7%
    that way (met) and is -31.7% (missed). Fix: time-weighted means over whole carrier periods
    (the helpers the loop benches already used, now shared from the waveform module), and a
    test on an uneven time grid that the old mean fails.
