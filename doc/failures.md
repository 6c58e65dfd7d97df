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

## Second cut (corner work, schematic)

21. **Cutting the bias of one ota shifted its balance** (scratch DC sweeps of the ota and filter,
    tt: 8.9 mV between the phases). Cause: at 1/100 of the current the mirror's diode node D1 fell
    about 0.2 V and the mirror's DIBL changed its current ratio. Fix: the slow phase runs a second
    core scaled from the fast one (1/48 in W/L, about 1/90 in current), so both run at the same
    current densities and balance at about the same offset.
22. **The off fast core swamped the slow one at ff, 125 C** (scratch DC sweep: slow DC gain 4,
    balance shift 97 mV). Cause: its mirror leaked 126 nA into OUT with only the mirror gate at
    VSS. Fix: drain switches whose far side is pulled to VDD after FAST, so they sit at negative
    VGS.
23. **One NMOS of D1's switch leaked 5 to 8 nA out of D1** (scratch .op, ff 125 C: balance shift
    -8.5 mV). Fix: a series pair with its middle pulled to VDD.
24. **The replica's gate on RD made the preset creep** (run bench, ss -25 C: preset -98%). Fix:
    the replica's gate back on G.
25. **The slow crossover read 64 kHz at ff, -25 C** (pm bench, slow tail 0.5u/6u; 50.1 kHz with
    0.5u/9u). Fix: slow tail 0.5u/11u.
26. **The AC-coupled varactor's frequency still followed the swing** (scratch transients with an
    ideal tail current, band 3, VTUNE 0.6 V: the gate's mean 100 mV below vbias). Cause: over
    times shorter than RG x C the gate keeps its charge, not its voltage, so a nonlinear C-V
    shifts its mean as the swing grows. Fix: FAST ties the gates to vbias while the swing builds;
    at 1 MHz the rectification stays, and is part of df/dA (-70 MHz/V at the pn point; listed).
27. **The large-signal tuning edge sat about 80 mV above the small-signal one** (scratch sweeps of
    band 3, tt). Cause: the kit's MOS C-V saturates slowly on its inversion side. Fix: the vm
    divider lowered, checked again by the same sweeps.
28. **A 2700u rhigh gate resistor cost Q** (.ac of band, core and coil at 2.44 GHz: 1.69 mS of loss
    against 1.57 mS with 1350u; the coil alone 1.40 mS; pn q_loaded 14.6). Cause: the resistor
    model's terminal capacitance (about 0.13 pF behind the contact resistance) on the RF gate. A
    100u + 2600u split kept the loss off but let the short piece's noise through (4.6 nV/rtHz at
    the gate). Fix: one 1350u resistor (4 Mohm).
29. **Bands 0 and 1 overlapped by 31.5% of a band at ss, 125 C** (tune at ss 125 C, 240u varactor).
    Cause: wcs MIM units are 10% larger while the MOS varactor is not. Fix: varactor 280u, 36%.
30. **A wider-swing varactor did not lower AM-PM** (pn at tt: 150u on 3.5 pF read df/dA -116 MHz/V
    and q_loaded 14.6). Reverted to 280u on 2 pF.
31. **The guard's extrapolated remainder refused the first cut's settled records** (FC-8, guard
    with TAU_SLOW_S 3.2 us: tune at 400 ns -5.9 to +8.7%; run bench record at 400 ns -1.35%; spur
    record ending at 850 ns -1.25%, at 1 us -1.04%; held-gate runs of 200 ns -1.08%). Cause: the
    first cut's handover kicked the slow phase, which then settled for several hundred ns. Fix:
    longer records (as below) until the handover is clean.
32. **The second cut's run bench was refused at 800 ns** (run bench at tt 125 C, ss -25 C and ff
    125 C of the merged second cut: remainder +1.13, +1.23, +1.54%). Cause: after FAST's end the
    slow phase settles about +0.7% above the fast phase's swing (design failures 33). Fix, part:
    every settled record ends at 1.6 us (diatank.design.SETTLED_S, whose comment lists the
    truncated 2 us records that chose it); the cause stays open (pending: slow-balance).
33. **The slow phase settles higher than the DC sweeps say** (scratch 5 us and 3 us runs at ss
    125 C: +0.69 to +1.0% from FAST's end to the fitted equilibrium, against -0.07% predicted by
    DC sweeps of both ota cores with leakage). An offset of about 3.5 mV appears in oscillation
    only; VPK's ripple (about 2 mV) is too small to explain it, and a 4% trim of the slow
    mirror added to it (backed out). Not fixed yet (pending: slow-balance).
34. **The capacitance-offset correction missed in the pn and spur searches** (pn at tt: the
    settled offset taken as a capacitance missed by 79 MHz; spur: the offset moved from -48 MHz
    at VTUNE 0.41 V to -10 MHz at 0.57 V, so the corrected point read 2.6416 GHz). Cause: on the
    first cut's varactor, gated by the tank's common mode, the offset moves with VTUNE. Fix: both
    searches correct by the held-gate slope (a Newton step) instead; the tune bench keeps the
    capacitance correction per VTUNE end, which FC-10 asks for, with a transient at its smallest
    overlap.
35. **FAST's end kicked the slow phase's integrator** (scratch run-deck records of the second cut at
    ss 125 C, 0.7 and 2.4 us, with the ota's nodes saved; the runs are listed in the review table
    under FC-2). Two causes, both at the handover: (a) the fast core's drains and tail, pulled to
    VDD, coupled through the fast pair's 0.7 pF gates into VSET (+60 mV) and VPK (+35 mV) for about
    100 ns; (b) the fast mirror shared the slow mirror's diode D1, which then fell 0.1 V over about
    1 us as its gates discharged through 0.2 uA. The slow core integrated both into VG, 25 mV below
    the tail's gate G, and G drifted -1.1 mV in 2 us (swing +0.33%, still rising). An RC filter on the
    slow core's inputs (tried first, for VPK's 5 mV ripple) changed nothing. Fix: transmission gates
    from VPK and VSET to the fast pair's gates, opened with FAST (the gates then pulled to VDD), and
    a diode switch that joins M3's drain to the fast mirror's own gate instead of to D1. After it
    (same deck, ss 125 C): VPK - VSET moves under 0.1 mV across FAST's end; VG still settles about
    17 mV below G, the current RF must carry (the tail's leakage into G, 2.6 nA at ss 125 C and 13 nA
    at ff 125 C in a DC .op of the tail alone, plus the slow core's own offset), which the weak slow
    core supplies only with a few mV of input error: the remaining creep (pending: slow-balance).
36. **The varactor's gates drifted after FAST: a charge error of the simulator, not of the circuit**
    (signoff run of 9822212 on the working tree: the spur's undriven record refused at ss -25 C and
    tt 125 C, 45 and 95 um, its frequency drifting -0.0202 to -0.0217% per 100 ns; pn's held-gate
    runs refused at ff -25 C and ff 125 C, remainder -1.13 and -1.17%). A scratch 2.4 us copy of
    the tt 125 C undriven record showed the gates' mean rising from vbias by about 14 mV/us, and the
    same with ideal resistors, capacitors and switches in place of the kit's. A test deck of 2 pF,
    4 Mohm and MV1 on a 2.6 GHz, 0.47 V source (scratch) settles the gate towards vbias at reltol
    1e-5 and 1e-6 (within 1.6 mV of each other over 2 us) but walks away from it at 1e-3 (gear or
    trap), faster at 2.5 ps steps: at reltol 1e-3 each step leaves a small charge error on the
    floating gate, and 4 Mohm lets it pile up. Copies of the undriven record's deck (1.0 us, 10 ps
    steps, the same machine): reltol 1e-3, 299 s, drift -0.021% per 100 ns; 1e-5 with trtol 50,
    727 s, -0.001%; 1e-4 with trtol 200, 303 s, -0.003%; 3e-5 with trtol 200, 317 s, -0.0016%;
    the gates stay within 5 mV of vbias at the three tighter settings. The time went to the
    truncation-error step control, not to the tighter Newton tolerance: with trtol 200 the step is
    the benches' own maximum. The run deck at tt 25 C with reltol 1e-5 (trtol 50; scratch, 899 s
    against 348 s at 1e-3): 2.3792 against 2.3722 GHz, swing +3.49 against +3.40%, handover +0.38
    against +0.36%, the 300 ns remainder at 1.0 us +0.32%: the slow creep is the circuit's, the 7
    MHz is the simulator's. Fix: the configuration's options are reltol 1e-4 with trtol 200.
37. **Magic's bent rppd extracted with a negative width** (scratch probe of the tail's layout:
    `rppd w 0.5 l 59 nx 4 snake 1` extracted as one rppd of l=0.477 mm, w=-2.58, both ends on
    one net). Cause: this Magic's extraction of the generator's serpentine body. Fix: RF, RT and
    RP are rows of equal straight segments (nx, snake 0: 100 x 38.5, 8 x 29.5, 8 x 24.5 um) joined
    by Metal1 bridges at alternate ends; LVS merges each string into the schematic's one rppd.
38. **The kit's MOS generator failed DRC with its gate contacts on one side** (signoff run of
    signoff/tail.toml on the first tail layout: pSD.i 59, pSD.j 25, M2.b 48, M1.b 9 markers).
    Causes: with topc 0 the guard ring's implant sits under 0.30 um from the gate end that has no
    contact; at 0.13 um gates the gate via's Metal2 pad lies 0.055 um from the strips' Metal2; at
    a 0.58 um finger pitch the gate pads are 0.15 um apart. Fix: set_y_to_guard 0.65, viagate 0
    with the gate's via1 on a Metal1 tongue below the contact, and the multi-finger switches
    (SRP1, SRP2, MPS) drawn as single fingers side by side (LVS adds their widths).
39. **Metal under its minimum area or enclosure at vias** (the same runs: M2.d 226, then M1.d 6,
    V1.c 36, V1.c1 6, M2.c1 90, TV1.d 20). Causes: the rppd generator puts a via1 with 0.06 um2 of
    Metal2 on every head (0.144 needed); the layout's own vias ended wires with 0.005 um of
    metal beyond the cut; a 2 um TopMetal1 tab left 0.37 um around the TopVia1 cuts (0.42
    needed). Fix: vias 0 on the rppds and a via1 with its own Metal1 and Metal2 pads on the two
    end heads, a 0.3 um Metal2 pad on every gate via, a 3 um TopMetal1 tab.
40. **CF did not fit one MIM** (signoff run of signoff/tail.toml: MIM.g, 6724 um2 against at most
    5625 um2 for one MIM device). Cause: the schematic's CF was one cap_cmim of 82 x 82 um; LVS
    compares a MIM's w and l and adds only equal units, so no split of the drawing matches it. Fix:
    the schematic's CF is two units of 57.9 x 57.9 um (CFA, CFB: 10.15 pF together by the
    generator's area and perimeter figures, against 10.15 for one of 82 x 82), drawn so by
    layout/tail.tcl; signoff run of signoff/tail.toml then ends SIGNOFF PASS (drc clean, lvs
    matched, the row met).
41. **Magic's resistor generator drew no device, or a wrong one, for a bent resistor** (scratch
    Magic runs for the band's layout: rhigh with nx 3 extracted no resistor at all; with snake 1
    it extracted one device of w = 6.45 with both terminals on the same net). Cause: the
    generator's multi-segment and serpentine forms do not extract on this kit. Fix: RGP, RGN,
    RAk, RBk and RVT are equal straight segments, each the generator's own nx 1 device with its
    exact l, joined by Metal1 at alternate ends (layout/band.tcl, proc chain); netgen merges the
    series pieces back into one device and lvs matches.
42. **The generator's own cells broke Metal2 spacing and area** (signoff drc of the band's first
    layout: M2.b 260, M2.d 271). Causes: at l = 0.5 and 1 um (varactors, MD) with Via1 over
    100% of each stripe, the stripes' Metal2 ends 0.105 um from the gate bar; MFN's 0.5 um
    stripes sit 0.12 um from its gate pads; rppd/rhigh contact pads (0.133 um2) and unused gate
    pads are under the 0.144 um2 minimum; a 0.2 um gate stub between the gate bar's bumps left
    notches. Fix: viasrc/viadrn 90 for MV1, MV2 and MD; MFN without stripe Metal2 (its drain
    leaves through a Via1 and pad of the script's own); a 0.5 um Metal2 pad on every resistor
    contact and grown unused gate pads; the switches' gate bars filled before the stub. drc: no
    violation.
43. **The bias resistors' ends were on the wrong side** (signoff lvs of the band: 47 rppd in the
    layout against 19, RAk's inner end unconnected). Cause: with the first Metal1 jumper at the
    bottom, a six-segment chain has both free ends on top, while the script met them below.
    Fix: the chain takes the side of its first jumper; lvs matched.
44. **RV2 reached VSS only through the substrate** (signoff lvs of the band: "the device at
    (-40, -172) reaches the rest of its net only through the well or substrate"). Cause: its
    VSS end, and CVB's bottom plate, were tied to MD's guard ring, which no metal joined to the
    VSS rail. Fix: MD's ring joined to the rail on Metal2; the switches' and varactors' rings
    also joined to the rail by Metal1 straps beside the axis.
45. **cap_cmim came out 30 um square for 36.5** (scratch Magic run: CCP's bounding box 31.2 um).
    Cause: the generator clamps w and l to its defaults' wmax and lmax of 30 um. Fix: CCP and
    CCN are called with wmax 40 lmax 40; lvs then matches w = l = 36.5 um.
46. **The whole VCO's run deck timed out on Magic's extraction** (`signoff sim
    signoff/diatank.toml run --corner tt` with the three drawn blocks' layout keys, 2026-12-26:
    "ngspice had not finished after 30 minutes", against about 5 minutes on the schematics).
    Causes: the extraction holds 266 floating conductors (Metal2 pads over resistor heads that
    no via reaches, the poly of the heads) that only capacitors touch, each on a 1e15 ohm leak
    to ground, and it lists every finger and resistor segment as a device (716 devices against
    114). Scratch copies of the deck's first 50 ns: 13.5 s on the schematics, over 110 s on the
    extraction with fingers and segments merged, 12.3 s with the floating nets dropped as well.
    Fix: layout/reduce.py merges fingers and series segments and eliminates each floating
    conductor by the star-mesh transform of its capacitors (exact for capacitors: 12.0 s on the
    same 50 ns); signoff/diatank.toml names these reduced netlists as the drawn cells'
    `extracted` ones (they keep 69% of the band's and 74% of the tail's wiring capacitance, all of
    the core's; signoff's help asks at least half).
47. **The drawn band lost the top of the range** (`signoff sim signoff/diatank.toml tune --corner
    ss --at temp=125 --at vdd=1.08` on the extracted blocks, 2026-12-26: f_high 2.5307 GHz against
    2.655 on the schematics; cover_high needs 2.60). Cause: wiring the schematic did not carry.
    At band 0 every switch is off and each unit's MIM sits in series with its switch node, which
    the drawing loads with about 50 fF (the Metal3 straps and via stacks to the bottom plates),
    14 nodes in all; TP and TN carry 62 fF each against 15 estimated, vgp and vgn 89 fF against
    5. Together about 0.17 pF more differential capacitance at band 0's top. Fix: the fixed pair
    CF1, CF2 goes from 17.9 to 16.7 um (0.48 to 0.42 pF each), which buys the top back and moves
    band 7's bottom, where the switches are on and the wiring matters less, by about half as much.
    The same tune bench on the extracted blocks: at 16.4 um f_high 2.6631 GHz at ss 125 C and
    f_low 2.2810 GHz at ff -25 C (19 MHz inside cover_low's 2.30); at 16.7 um 2.6359 and 2.2687
    GHz, 36 and 31 MHz inside their rows.
48. **The IP drew 160 uA with EN low** (`signoff sim signoff/diatank.toml en_off --schematic
    --corner ff --at temp=125 --at vdd=1.32`, 2026-12-26: ivdd_ua 160.4, the band alone 158.0; 128.9
    at tt 25 C; the architecture's EN-low budget is under 1 uA). Cause: the band had no EN port, and
    its varactor bias network (the RV1/RV2 divider and the RVT feed into MD) sat across the supply
    whatever EN did. First fix, replaced: a PMOS header (200u/0.3u, gate on ENB from an EN inverter)
    over the network, which then fell to VSS with EN low; at EN vbias and both varactor gates charged
    from VSS through RVT (16 kohm), the tank started 2.5% high in frequency, and `make startup` (tt,
    extracted) gave t_start 52.9 ns against 23.8 ns with the band's EN tied to VDD (80.3 ns at ss
    -25 C 1.08 V). Fix now built: the band takes EN, and an NMOS foot MEF (30u/0.13u, gate on EN, no
    inverter) opens RV2's bottom, so with EN low the network floats up to VDD with no current and at
    EN the diode MD pulls vbias down to its level. On, it moves vm and vbias by 0.26% and 0.18% at
    most (1.7 mV; scratch .op of the band cell at five corners, against a short). l = 0.13 um, since
    the kit's lv nmos leaks 5 times more per um at 0.3 um for twice the on-resistance. vbias comes
    within 1% of its final value 14 ns after EN at tt (20 ns at ss 125 C) with FAST low; with FAST
    high, as the tail holds it for the first 286 ns, it carries both gates and takes 165 ns (214 at
    ss 125 C), the gates 222 and 289 ns (scratch transient of the band cell, schematic). With EN low
    the varactor gates sit at VDD against VTUNE, 1.32 V at most: the same gate stress as any lv
    inverter's, within the kit's supply; MD's VGS is then near zero. Figures on the extracted
    blocks: `make startup` at tt: t_start 24.0 ns, swing +2.63%, 2.4045 GHz (23.8 ns, +2.66%, 2.4063
    GHz with EN tied high); `make startup CORNER=ss TEMP=125 VDD=1.08`: 143.9 ns, swing -4.34%,
    2.2091 GHz (CI's figures before any EN change: 141.1 ns, -4.43%, 2.2103 GHz). `make en-off`:
    3.40 uA at ff 125 C 1.32 V (the band 0.95 of it, about 0.40 the foot's), as with the header; the
    first attempt's split by block was tail 1.46, band 0.94, buffer 0.50, ota 0.37, pkdet
    0.13 uA. Not fixed: at leakage's worst point the IP stays over 1 uA whatever the band does (0.36
    uA at tt 25 C with the header; not rerun with the foot). Also not fixed: at ss -25 C 1.08 V the foot
    starts slower than the header did: `make startup CORNER=ss TEMP=-25 VDD=1.08` 87.0 ns, swing -7.09%,
    2.3665 GHz, against 80.3 ns, -7.56%, 2.3718 GHz with the header (no figure there with EN tied
    high); still under the row's 200 ns.
49. **A held record's varactor gates started 13 mV off their bias** (scratch held-gate records at
    tt 25 C, band 4, VTUNE 0.6 V, gate 0.5784 V, 260 ns, on the drawn blocks; 2026-12-26). With
    FAST forced high for the first 150 ns, as the held records of the pm and pn benches did
    (HELD_FAST_S, 100 ns there), the gates ended 12.9 mV below vbias and the frequency read
    2.40882 GHz; forced high for 60 ns, 2.4157 GHz (the gates not yet at vbias: the FAST path
    is 10 kohm, about 30 ns with the gates' 3 pF). Cause: while the FAST path ties the gates to
    vbias it carries their RF into vbias, and the diode MD rectifies it: vbias sat 36 mV below
    the level it returned to (0.8984 V) while a 1 kohm tie was closed, and returned within 20 ns
    of its opening, but the
    gates, released at the disturbed level, then relax only through RG (4 Mohm, about 12 us).
    The closed loop does the same at FAST's end, which is why its frequency still moves by 0.04
    to 0.09% from 1 to 10 us (the settling record, records document). Fix for the benches: the
    balance records tie the gates through 1 kohm to a copy of vbias's operating-point level (a
    1 ms low-pass through an ideal buffer, so no RF reaches vbias) for their first 50 ns
    (diatank.loopgain.varactor_start, a measurement fixture): the gates start where RG takes them
    in the slow phase's equilibrium, and the balance's frequency at tt matched the 1.0 us
    closed-loop record's within 0.004% (2.40446 against 2.4045 GHz). Not fixed in the circuit
    (no remedy tried): the FAST path's RF into vbias; the effect left is the 0.1% slow frequency
    drift above.
50. **The balance's first records were refused at ss -25 C** (scratch balance at ss, -25 C, 1.08
    V, band 4, VTUNE 0.54 V, gate 0.3988 V, 2026-12-26): "extrapolated remainder -1.9%", the guard
    taking the held record's swing drift over its last 100 ns (-6.2 mV/us, the start-up's own
    tail) times the slow phase's 3.2 us, though no slow loop acts with the gate held: a 500 ns
    record at that gate held its 180 ns swing within 0.006%. Fix: a balance record's remainder
    takes HELD_TAU_S = 100 ns, four times that tail (diatank.loopgain). At that point the Newton
    step from the first record (the swing taken in proportion to the tail current) fell short
    (the core is near its headroom there: 1.039 V at 2.57 mA, 0.941 V at 2.06 mA, 0.828 V at
    1.61 mA), so the balance took a third, secant record; its swing -6.95% against CI's
    closed-loop -7.09% at that corner.
51. **The spur bench's search ran out of steps** (`signoff sim signoff/diatank.toml spur --corner
    tt --at dist_um=45`, the bench rebuilt on the balance, 2026-12-26: "no point within 2 MHz of
    2.643 GHz"). Cause: the small-signal resonance corrected by the large-signal offset taken as a
    capacitance aims at a target the varactor's small-signal curve can't reach: its C-V curve is
    S-shaped, flat at the VTUNE ends, and the swing averages it into a nearly straight large-signal
    tuning, so the resonance alone read 41 MHz above the settled carrier at VTUNE 0.597 V (tt 25 C,
    band 2). Fix: each band's large-signal tuning taken as the straight line between its two VTUNE
    ends' resonances (1.1 MHz below the settled carrier there), then the balance, and one
    correction along the line when the balance lands farther than the bench's tolerance. Left:
    the line still misses by 20 to 33 MHz at some points (tt, ss -25 C, ff 125 C), which the
    correction's second balance pays for.
52. **The pn bench's Newton step by the small-signal slope landed short** (`signoff sim
    signoff/diatank.toml pn --corner ff --at temp=125 --at vdd=1.32`, commit e25e885). The
    balance at band 3, VTUNE 0.652 V read 2.4070 GHz (-1.35%); the small-signal resonance's slope
    there, 706 MHz/V, is 2.7 times the large-signal one (the balances moved at 265 MHz/V: the
    swing averages the varactor's steep small-signal curve), so the step landed at 2.4209 GHz
    (-0.78%) and a secant balance followed (1.46 us of transient). Fix: the slope between the
    balance and one 100 ns KVCO record 50 mV towards the target at the balance's gate; at the same
    point the step then landed at 2.4404 GHz (1.2 us).
53. **Gear and trap read the tuning's top 13.5 MHz apart** (scratch balance at band 0, VTUNE hi, tt
    25 C, on the drawn blocks: gear 2.852027 GHz, trap 2.865503 GHz). The tune and spur records have
    integrated by trap since the step study in diatank/tune.py, and the trap balance matches their
    closed-loop records (2.86562 GHz); their balances take trap too. The run, pn and pm benches keep
    the configuration's gear, whose frequencies therefore sit about 0.5% below trap's at 2.9 GHz.
    A step study of one gear balance record (scratch, tt 25 C, band 4, VTUNE 0.6 V) read -0.12%,
    -0.2% and -1.4% in frequency at 12.5, 15 and 20 ps against 10 ps, and the swing -0.4%, -0.6%
    and -2.7%: gear's figures fall as its step grows, so at 10 ps they likely still sit below a
    finer step's (no step under 10 ps was run). Not resolved: which rule the whole project takes;
    the pn bench's 0.5% tolerance on f0 is of the same size.
54. **CI refused every spur point twice** (the CI runs of ba8361f and e74b982, clean clones, 8
    cores). In the first, ff 125 C (45 and 95 um) was refused by the driven record's floor,
    -79.0 to -79.2 dBc against the -80 gate: the trapezoidal rule's own floor at 10 ps (the same
    deck at 5 ps read -92.0 dBc; its start moved later read the same, so no transient). Fix: the
    driven record at 5 ps, at twice its cost. In the second, every point was refused: at 5 ps the
    record's carrier lies 0.066 to 0.107% above the 10 ps balance's, and the drive, placed at the
    balance's carrier + 20 MHz, sat 17.2 to 18.3 MHz off. Cause of the miss: the 5 ps change was
    run on one scratch deck, not through the bench, before CI. Fix: the drive raised by the mean
    shift (+0.085%); at ss and ff 125 C (45 um) the tone then sat 19.43 and 20.37 MHz off and
    both points passed (`signoff sim signoff/diatank.toml spur --at dist_um=45`, commit 5517695);
    then all 12 of the bench's points on it were measured, the tone 19.43 to 20.50 MHz off.
55. **CI stayed over its budget with the spur record at 5 ps** (the cost report of the CI run of
    e74b982 and `signoff sim signoff/diatank.toml spur` of 5517695: 18.84 us of transient and 7823
    CPU-s for the 12 points, against the architecture's 10 us). Cause: the driven record's 5 ps
    step, which its floor needed at ff 125 C (entry 54), is 1.6 times the steps of 10 ps for the
    whole 530 ns record. Fix, the third change for CI's time (after the settled figures by the
    balance's held-gate records and the run bench's shortened records): the record at 7.5 ps, where the floor falls with about the step's
    fourth power. Scratch copies of the ff 125 C, 45 um deck (one thread each): floor -79.3 dBc at
    10 ps, -85.1 at 7.5 ps, -91.6 at 5 ps; 242, 306 and about 390 CPU-s. The drive's step shift
    scaled with it to +0.037%. `signoff sim signoff/diatank.toml spur --corner ff` (commit
    232640b, all four ff points): the tone 20.14 to 20.16 MHz off, floors -105.9 to -87.5 dBc,
    spur -63.03 and -61.88 dBc at 45 um (-25 and 125 C), 540 to 624 CPU-s a point against 758
    at 5 ps (ff 125 C). CI's time is still over the specification's aim (listed: ci-time).
56. **The model's tank deck stopped on its first operating point** (the model helper's runs of
    benches/model_tank.sp: at some points the first Newton step warned of a singular matrix before
    gmin stepping found the point, and the deck runner refuses any such warning). Cause: not
    traced beyond that warning (the deck drives TP-TN by one floating source and feeds CT from an
    ideal current). Fix: a .nodeset of the tank's DC level (about the core's VGS, 0.55 V) on TP,
    TN, CT and the core's pins (the deck's comment says why); the model bench then ran at every
    point in the CI runs of e545c2a and e8fd88c.
57. **The planted logic fault was not caught on the model's band map** (the CI run of e545c2a:
    "no item of spec:logic_bench went from pass to fail" for band_search_nearer; the logic bench
    read failures 0 with the fault in). Cause: the fault turns the band search into a plain binary
    search, which fails only where the bands overlap by less than half a band's span (the design
    review's second reading, case 3); the tests' stand-in map has a third (22 failures), but the
    model's map has more than half at every temperature, so on this design the plain search's band
    always reaches the target. The fault was checked on the stand-in only before CI. Fix: the
    fault stays in as a listed miss (signoff/pending), and a second logic fault that the bench
    does see on the model's map was added: the last comparison reversed, keeping the farther band
    (9 failures of 93 on that run's map, by the logic bench run on a patched copy with the map
    file; 0 on the product).
58. **The reduced netlists were not the drawn circuit, and cover_high was missed at ss 125 C**
    (issue 19: 2.568 GHz at ss 125 C 1.08 V on Magic's extraction as written,
    against the 2.636 GHz that CI read on layout/reduce.py's netlists). Causes, both in the
    reduction: (1) it merged a transistor's fingers into one device of ng = N and w their sum,
    for which the kit's model gives about 1 fF less drain capacitance a finger than N single
    fingers (scratch .ac, tt: 91.1 against 68.1 fF for 24 fingers of 5u/0.13u, gate off), at
    the band's switches, the varactors and the core pair; (2) it merged each resistor chain
    whole and moved its joints' wiring capacitance onto the chain's end nets, which for the
    band's varactor-gate and switch-node bias chains are nets that tune the tank. Its tests had
    checked the reduced text, never a simulation against the unreduced netlist, and design
    failures 47 trimmed the fixed pair on it. Shown by tests/test_reduce_sim.py (the tank's
    small-signal resonance on the reduction against the extraction, tt 25 C): +2.84% at band 0
    on the old reduction, -0.80% with only (1) mended. Fix in the reduction: fingers as m = N
    copies of one finger with the mean junction areas (the kit's own areas for a finger that
    Magic writes with as=0); a chain keeps its end segment and joint at every end that is not a
    quiet net of its block; nets that resistors touch are no floating conductors. The test then
    reads -0.047%, -0.025% and -0.0002% at bands 0, 4 and 7. On these netlists (`signoff sim
    signoff/diatank.toml tune`, extracted) band 0's top read 2.5660 GHz at ss 125 C 1.08 V and
    2.5703 GHz at 1.32 V (a row of the project's own, cover_high_ss_1v32, now holds the second).
    Fix in the circuit: the fixed pair CF1, CF2 from 16.7 to 16.1 um (0.42 to 0.39 pF each,
    cells/rf_cells.py and layout/band.tcl; band.toml's DRC and LVS pass): f_high 2.6164 and
    2.6210 GHz at those two points, f_low 2.2740 GHz at ff -25 C 1.32 V (cover_low's worst point,
    26 MHz inside its row), the smallest band overlap 2.08% (ss 125 C 1.08 V). Keeping every
    resistor segment would also be exact but cost 70% more CPU time on the run deck (scratch:
    86.5 against 50.6 s for 120 ns); keeping the end segment at both ends of every chain, about
    10%; the quiet ends cost nothing measurable (56.3 against 56.7 s). The mismatch samples'
    swing spread rose from sigma 1.97% (CI run of e74b982) to 2.92% (CI run of c5ba1f2) with the
    corrected reduction, not with the fixed pair: 2.93% on 85a6317 (the pair at 16.7 um, `signoff
    sim signoff/diatank.toml run --corner tt --samples 10`); not traced further (listed:
    mismatch-sizing).
