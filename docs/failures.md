# Design failures

Each failure met while designing, with its symptom, cause and fix. Figures are from the
schematic; a block's figures come from its block bench (benches/blocks) or a run of the
named signoff bench.

## cdu (current differencing unit)

1. A plain flipped-voltage follower (FVF) can't rest at vcm at both supply ends.
   - Symptom: the follower's drain sits at the shunt device's VGS, about 0.6 V. At 1.98 V it
     needs vcm + VDS(sat), about 1.09 V.
   - Cause: the loop ties that drain to the shunt's gate, with no level shift.
   - Fix: a source-follower level shift inside the loop. Its current comes from a device gated
     by vcm, so the shift grows with the supply. The follower's margin is now at least 31 mV
     (ff, 1.98 V, 85 C), and the bias source's at least 66 mV (ss, 1.62 V, -40 C).
2. A folded PMOS common-gate level shift doesn't work here.
   - Symptom: no bias point exists at 1.62 V.
   - Cause: pfet_01v8 needs a VSG of 1.1 to 1.28 V when cold, so its gate would have to sit
     below 0 V.
   - Fix: the NMOS source follower of item 1.
3. The p path's output cascode was in triode at ss, -40 C.
   - Cause: the PMOS inversion mirror ran at unit density, which put its gate at 0.34 V.
   - Fix: a wide L = 0.5 PMOS mirror with its own cascode gate generator. The margin is now
     78 mV.
4. The FVF loop was unstable.
   - Symptom: 47 dB of loop gain, with phase at -222 degrees at the 264 MHz crossover.
   - Cause: the level shifter's pole, 150 uS into 0.5 pF of gate, at about 40 MHz.
   - Fix: a 1.2 pF MOS capacitor on the follower drain as the dominant pole, and 2 pF (MIM)
     across the shifter to make a close pole-zero pair. The phase margin is now 70 degrees.
5. p and n rested 5 to 9 mV below vcm.
   - Cause: the replica is diode-connected, so its VDS is VGS, while the cell's follower runs
     at 0.2 to 0.5 V. Drain-induced barrier lowering then moves VGS.
   - Fix: a narrower replica finger (4.8 um instead of 5.6 um). The rest offset is now -3.7 to
     +2.8 mV.
6. The shunt and mirror VDS were wrong.
   - Symptom: 0.44 to 0.54 V at first, then 0.14 V.
   - Cause: the lvt diode of the cascode gate generator was first too narrow, then too wide.
   - Fix: W = 0.5, L = 2, which gives 0.22 to 0.34 V across the corners.
7. The block benches gave other figures when run from a new folder.
   - Symptom: p rested 8 mV off, and the cell drew 288 uA instead of 308 uA.
   - Cause: without the kit's ngspice settings, nf and W are read in another compatibility
     mode.
   - Fix: the block benches run with the kit's spinit as .spiceinit. The command benches copy
     it into their run folder at run time, and signoff's own runs already use that mode.
8. THD was 0.23 % at 30 uA, 1 MHz, where the block budget was 0.1 %; the filter's thd_1m
   was 1.06 % at ss_cold (limit 1).
   - Cause, static part (0.12 % of HD2 at ss, -40 C): the PMOS mirror's VSD was 0.21 V at rest
     and 0.14 V at the +40 uA peak, against a VDSAT of 0.13 V.
   - Cause, dynamic part: the follower drain follows the shunt's nonlinear VGS, and the
     compensation capacitance on that node (MCD) carries C dV/dt of it out of the follower
     current. This part is the larger one at 1 MHz.
   - Fix: the vcp diode MBP at L=2 (MPD and MPO VSD 0.27 to 0.39 V over the corners), and
     MCD 1.2 pF -> 0.8 pF on p and 0.5 pF on n. The n loop, fed by x ports, keeps 1 to 2 %
     overshoot at every MCD tried; the p loop sets the limit. Block THD at ss, -40 C is now
     0.167 % (30 uA) and the filter's thd_1m 0.84 % at ss_cold. The step overshoot rose to
     5.5 % (tt) and 7.1 % (ff_cold).
   - It trades against overshoot: MCD 0.6 pF gave 0.15 % and 8.8 %; 0.3 pF gave 0.12 % and
     16 % with 1.3 dB peaking.

## quad, xmirror, qref

9. The tails drew 159 uA instead of 100 uA.
   - Cause: in the block bench's bias stand-in, the cascode-bias diode was too strong. The vbq
     unit sat at a VDS of 0.07 V, in triode, which raised vbq.
   - Fix: W = 0.42, L = 2 for that diode, giving a unit VDS of 0.27 V. pbias holds the unit at
     0.19 to 0.38 V.
10. The quad's wide device was in triode.
    - Cause: qref's headroom device (W = 1, L = 4) left the source node at 0.63 V and vzq at
      1.25 V.
    - Fix: W = 2, which gives a source node of 0.32 to 0.42 V over the corners.
11. HD2 was 1 % at a low vzq.
    - Cause: with the source node near 0.28 V, tail B went near triode at the trough of z.
    - Fix: the source node now rests at 0.35 to 0.4 V. HD2 is 0.04 to 0.14 %.
12. The quad's db drain couldn't be joined to x inside xmirror.
    - Cause: one xschem net can't carry two port names. A first cut bridged them with a triode
      device of about 60 Ohm.
    - Fix: xmirror has no db port. The cdta level wires the quad's db straight to x.
13. The off output pair drew 290 uA in each of CDTA1-3.
    - Symptom: the filter drew 4.71 mA (8.5 mW) at tt.
    - Cause: xo1 and xo2 were tied to vss. The quad's small device (drain at vdd) then fed its
      wide device, whose drain sat at 0 V, through the shared source node.
    - Fix: the off ports are tied to vdd. The filter now draws 3.94 mA (power bench, tt:
      7.09 mW).
14. The x port's noise is 17 pA/rtHz at 1 MHz, where the block budget was 4 (open, now 11.9).
    - Cause: mostly the L = 1 tails: their flicker and thermal noise reach Ix whole (scaled by
      n/(n+1)). Then the xmirror's PMOS sources (thermal) and NMOS mirror (flicker).
    - Fix so far: the vbq unit is W = 4, L = 4 (tails W = 80, L = 4): 11.9 pA/rtHz at 1 MHz and
      18 at 100 kHz. What is left is mostly white: tails 5.3, PMOS sources 4.1, NMOS mirror 2.6
      pA/rtHz each. A tail or source of lower gm needs more headroom than ss_cold leaves.
14a. dc_gain_mismatch spread -1.18 to +1.02 dB over 30 samples.
    - Cause: Vth mismatch between the quad's small device (1.25 um2) and its wide partner
      splits each tail anew, and gm follows the split: sigma(gm) 3.1 % a port. A model of the
      ladder with ten such ports gives the 0.43 dB sigma seen.
    - Fix: small devices W = 7.3, L = 1.5 (11 um2), wide 21 fingers: sigma(gm) 1.08 %,
      -0.58 to +0.54 dB. The rest (0.20 dB sigma, seen with ideal x ports) is outside the x ports.
14b. The quad's linear range at ss_cold was 93 mV (gm rising 5 % at +-93 mV).
    - Cause: n = 12 over-corrects at the lower inversion level of ss, -40 C.
    - Fix: n = 10.5 at L = 1.5: gm within 5 % over +-124 mV at ss_cold, +-300 mV at tt.
14c. The larger quad cut the 20 MHz attenuation from 52 to 35 dB.
    - Cause: each quad's gate-source capacitance couples its z into vzq, and vzq moves every
      x port's current, the output pair's too: a path from z1 to iout around the ladder.
    - Fix: 34 pF of MOS capacitance on vzq in qref (45 dB at tt, 41 at ff_cold).
14d. With 34 pF on vzq, the func run's output had not settled at 5 us (spur -30.7 dBc).
    - Cause: qref's 10 uA slewed vzq in about 3 us, and its 18 kOhm output settled it slowly.
    - Fix: qref runs at 40 uA (8 vbq units): spur -38.8 dBc, startup 3.2 us.
14e. The larger quad loads z with more capacitance, most of all where it is biased off.
    - Cause: an off quad's wide device sits weakly inverted, with no current to bootstrap its
      gate: 0.38 pF more per off quad, 0.13 pF more per live one.
    - Fix: the MIMs give it back (z1-z3 1.03 pF, z4 0.53 pF less).

## pbias

15. The fixed lines were dead at start-up.
    - Symptom: the iref pin went to -125 V.
    - Cause: the iref diode and every fixed leg ran through cascodes whose gate came from a
      generator that those same legs fed.
    - Fix: a plain PMOS diode at iref, with plain iref copies feeding the vbnf diode and the
      vbncf generator.
16. The coded lines were partly dead at -40 C (0.9 uA).
    - Cause: the vbnc generator was fed through a vbp copy and its cascode.
    - Fix: the generator is fed straight from a core copy.
17. The start-up device stayed on at ff, adding 22 % to the coded current.
    - Fix: two L = 20 pull-ups in series and a W = 16 pull-down.
18. The iref pin sat at 0.343 V at ss, -40 C (limit 0.4 V).
    - Fix: the iref diode runs 16 fingers at 1.25 uA each, which gives 0.441 V.
19. The current fell with temperature (ratio 0.89) when the triode resistor's gate sat at a
    fixed voltage.
    - Cause: mobility falls faster than the PTAT voltage rises.
    - Fix: that gate is driven from a similar NMOS diode at 7/4 of the core current.
20. The near-unity loop gave a false operating point.
    - Symptom: the DC solve failed gmin stepping. Below a 7/4 mirror ratio, the start-up
      device set the current.
    - Fix: every operating point is checked by a transient from 0 V, and the ratio stays at
      7/4.
21. The current moved 5 % with the supply.
    - Cause: drain-induced barrier lowering in the pair's wide device, and unequal drain
      voltages across the mirror.
    - Fix: a cascode on that device, and one cascode gate for the core mirror and the DAC.
22. Start-up took 5 to 8 us after a 100 ns ramp.
    - Cause: a 17.6 uA overshoot, 3 to 6 pF of DAC gate on the loop node, and 20 pF slewed by
      5 uA.
    - Fix: reference diodes of 2 to 4 units, small DAC fingers and a weaker start-up injector.
23. Widening the DAC fingers from 2 to 2.2 um gave +4.5 % of current instead of +10 %.
    - Cause: the narrow-width effect.
    - Fix: identical fingers, with the current set by the triode resistor's length.
24. The coded current spread with sigma 38 % over 30 mismatch samples at tt (1.5 to 10.4 uA per
    unit); the cutoff over the same samples ran from 2.1 to 8.2 MHz.
    - Cause: the temperature slope comes from running the core loop near unity gain (the current
      moves 4.8 % for 1 % of triode length), and that loop amplifies mismatch. The .sens of the
      unit current against a gate offset on each device, times the kit's sigma(VT), put 30 % on
      the core mirror diode alone: W = 1, L = 1 fingers at 0.31 uA sit in moderate inversion
      (high gm/I) on 1 um2 each.
    - Fix: mirror, DAC and core-copy fingers of W = 1, L = 4 (strong inversion, 4x the area),
      and eight copies of every core device in parallel at the same current density, so the
      slope stays. Sigma is now 5.7 %, and the cutoff over the samples runs from 4.60 to 5.74 MHz.
    - On the way: doubling W and L of the core NMOS lowered the slope to 1.20, because it moved
      their inversion level. L = 8 fingers slowed start-up to 7 to 16 us: the loop node carries
      their gate and the loop's gain is near unity. Longer mirror L widened the process spread
      from -4 % to -6 % at ss. The triode length was trimmed 5.85 -> 5.81 um (+3 %) to win back
      the ss_cold cutoff.

## filter

25. The response peaked by 0.6 to 0.7 dB near 3.5 MHz with the textbook capacitor ratio.
    - Cause: excess phase in each integrator loop: the cdu's -3 to -5 degrees at 5 MHz, plus
      about -1.2 degrees in each x port.
    - Fix: C1 = C4 smaller and C2 = C3 larger than the textbook ratio (C2/C1 about 2.8 instead
      of 2.41). This pre-distortion brings the peak to 0.21 to 0.34 dB over the four corners
      (ac bench).
26. The cutoff at ss_cold was 3.48 MHz, under the 3.5 MHz limit.
    - Cause: the corner ordering isn't the one the plan assumed. The bias's temperature slope
      brings ss_hot up, which leaves ss_cold (cold and slow, with the cap high) lowest.
    - Fix: the capacitors shrank by 8 %. tt now sits at 4.95 MHz and ss_cold at 3.75 MHz.

## cdu, second pass

27. A higher-VDSAT shunt and copy (W=20 L=2 instead of W=40 L=1) cut the cdu's noise by 13 %
    but broke the passband (peak 0.88 dB, limit 0.5) and raised thd_1m to 1.28 %.
    - Cause: gm of the shunt fell by three times against the same drain capacitance. The FVF loop
      slows (phase at 5 MHz -4.2 -> -7.2 deg) and the drain swings more for the same current.
    - Fix: none kept. The noise and the THD of this cell trade through gm(M2)/C(d).
28. Cascoding the follower's bias source (vbpcf units) made the THD worse (0.30 % at tt), not
    better.
    - Cause: the THD is not set by the loop gain. The static transfer is linear to 0.01 % at tt;
      the distortion is the drain capacitance's current (see 8).
    - Fix: reverted. The cascode also leaves the follower with 0.1 V of VDS at ff, 85 C.
29. A larger shunt and copy at the same W/L (W=56 L=1.4) cut the n gain spread
    (sigma 0.11 -> 0.08 dB) but peaked the ff_cold step response by 0.64 dB (limit 0.5).
    - Cause: the added gate capacitance on g lowers the second pole of the FVF loop.
    - Fix: reverted.


## filter, after the blocks' second pass

30. The 20 MHz attenuation at ff_cold fell to 38.9 dB, just above its 38 dB limit.
    - Symptom: above 20 MHz the response sits on a floor near -47 dB at every corner (ac bench),
      where the first cut fell to -60 dB and below.
    - Cause: the larger quads' gate capacitance couples z into vzq and x. vzq is shared, so
      every x port passes the ripple on, CDTA4's output pair included. A diagnostic run with
      CDTA4 on an ideal vzq removed the floor above 30 MHz, but not at 20 MHz, where another
      feedthrough path partly cancels it.
    - Fix, partial: the capacitors are re-centred lower (item 31). The floor stays open: the
      architecture's budget of -50 dB feedthrough at 20 MHz isn't met.
31. The merged blocks moved the cutoff, and the floor of item 30 set where it could sit.
    - Symptom: f3db ranged from 3.99 to 5.91 MHz, with the attenuation at ff_cold at 38.9 dB.
    - Cause: pbias's current rose 3 %, the lighter cdu compensation changed the phase, and the
      quads' own gate load grew.
    - Fix: every MIM grew by 7 %. The four corners now give 3.68 to 5.50 MHz, with 40.6 dB at
      ff_cold and a passband peak of 0.24 dB at most, fast and hot included (signoff run of
      2026-12-23, 06:08 UTC, schematic).

## cdta layout (layout/cdta.tcl; Magic DRC, the kit's KLayout deck, netgen LVS)

32. LVS counted 16 lvt and 2 regular devices more in the layout than in the schematic.
    - Cause: the idle fingers at the ends of each group had source = drain on one net but
      their gates on a bias line (vzq, vbq). LVS drops only idle devices whose terminals are all
      on one net.
    - Fix: an end finger's gate is tied to its own outer contact, so source, drain and gate
      share one net. LVS then matches.
33. The PMOS rows came out 30 % wider than their fingers need (the xmirror's row 138 um).
    - Cause: the kit's pfet generator paints its own n-well around the finger. The
      measured box, and so the finger pitch, included it.
    - Fix: the finger cell's n-well is erased (the row paints one well over all). The box
      is then the device's. The xmirror's PMOS row is now 101 um.
34. Metal1 spacing errors (met1.2, 72 in Magic, 48 in KLayout) at every idle finger's tie.
    - Cause: the gate pad's height was taken from the generator's geometry with contacts on
      both ends. With the top contact only, the pad sits lower, so the drawn tie left a
      0.05 um notch against it.
    - Fix: the pad is measured as the finger cell's top metal1, and the tie covers the
      notch.
35. Tap rings failed licon.7 and li.5 (296 errors), and two PMOS rows next to each other
    failed nwell.2a.
    - Cause: the ring's contact strips ran to the tap's ends, and two n-wells were 0.4 um
      apart (the minimum is 1.27 um).
    - Fix: the contacts stop short of the corners, with local interconnect over the whole
      tap. The cdu's rows alternate PMOS and NMOS.

36. The filter's benches ran 10 to 25 times slower on the extracted CDTA (stab 981 s at one
corner against about 40 s on the schematic; ac 80 s against 3 s). Cause: the layout script
draws each finger as a cell of its own, and Magic extracts one transistor for each: 951
devices a CDTA against about 80 multi-finger devices in the schematic. Fix: `make extract`
runs Magic's extraction (`signoff extract`, with its LVS match) and joins the fingers that
share gate, body, model, length and finger width and lie between the same two nets into one
device with their total width, nf and summed junction areas (tools/merge_fingers.py): 104
devices, every net and capacitor kept. Both configurations simulate that netlist
(`extracted`), and signoff's pex check finds it matches the schematic. stab at tt then takes
93 s, ac 8 s.

## cdu, third pass

37. Returning the follower-drain capacitance's current into the cell's own loop undid the
    compensation.
    - Symptom: with MCD's far plate on the shunt's drain (sp, sn), the stab bench overshot by
      28 to 44 % and peaked by 6.1 to 6.3 dB (ss_cold, ff_cold).
    - Cause: the current comes back into d through the follower M1, a common-gate stage that
      doesn't invert. The cap then no longer holds d, and the loop loses its dominant pole.
    - Fix: the far plate goes where the current leaves Iz but not the loop (item 38).
38. A far plate on the PMOS output nodes rang.
    - Symptom: MCDp on po (the p output cascode's source) and MCDn on pg (the PMOS mirror input)
      gave 9 to 93 % overshoot on the block's steps at ss_cold.
    - Cause: po and pg sit at 1/gm of a weakly inverted PMOS, about 0.9 kOhm, so the cap loses
      its grip on d near the loop's crossover. pg's return also runs through the mirror's delay.
    - Fix: MCDp's far plate on qn, the n output cascode's source: an NMOS at about 0.7 kOhm, with
      no mirror in the path. The current that dp loses to MCDp stops sinking from z, so Iz keeps
      Ip whole. The p step overshoot is 4.1 to 5.1 % at the four corners, and the filter's THD at
      ss_cold falls from 0.89 to 0.79 %. On n the same return (to qp) runs through the PMOS mirror
      and peaked Iz/In by 0.5 dB, so MCDn stays on vss.
39. With MCDp returned, the filter's 20 MHz attenuation at ff_cold fell from 40.3 to 38.7 dB,
    and f3db fell by 2.3 % at every corner.
    - Cause: the p path's lag halved (-10.6 to -5.5 degrees at 20 MHz, ff_cold). The stopband
      below the feedthrough floor (item 30) and the detuned capacitors (item 25) had leaned on
      that lag. Nudging the capacitor ratio 5 % toward the prototype moved f3db but not the
      20 MHz figure (scratch run), so the capacitors alone don't restore it.
    - Fix, partial: a slower n loop (item 40) brings back 0.3 dB. Half of MCDp on vss and half
      on qn gives 39.5 dB and 0.84 %: the trade is linear. Open while the floor stands.
40. A larger p pair and PMOS mirror (for the p gain's mismatch) peaked Iz/In by 0.79 dB at
    ff_cold.
    - Cause: with MCDp on qn, the n signal on qn reaches dp and comes back through the p path,
      which the larger gates (gp, pg) made slower.
    - Fix: MCDn 0.5 -> 1.2 pF, so that the n loop is as slow as that echo: peaking 0.30 dB at
      ff_cold (block deck).


## x ports, third pass

41. The x port's cascoded PMOS sources were its second-largest noise source.
    - Symptom: the sources gave 44.6 nA of the filter's 107.6 nA (dr bench's noise deck, tt).
    - Cause: VSD 0.19 V at ss, -40 C under a cascode that took 0.64 V. The sources ran at gm/I near
      11 /V, and their noise goes as 2I/Vov.
    - Fix: no cascodes. x is the next cdu's low-resistance input, and da is a diode node. The new
      vbp unit (W=2 L=2, a plain diode) runs at vdsat 0.25-0.35 V, gm/I 5-7 /V: 35.5 nA.
42. Without its cascode, the NMOS diode let da swing, and the linear range fell to 87 mV at ss_hot.
    - Cause: da follows the diode's square-law VGS. On the z-high side the wide quad device M4 ran
      out of VDS: 0.150 V at a vdsat of 0.149 V (fast, 85 C, 1.62 V, Vz = vzq + 0.1 V).
    - Fix: the diode at W=8 L=2, and 25 source units instead of 23 (more standing current, so a
      higher VGS and gm). The range is now 139 mV at fast/hot/1.62 V (quad bench). The cost: the mirror's noise
      rose from 37.5 to 47.8 nA.
43. A second qref for the output pair put its noise on iout.
    - Symptom: qref's share rose from 13.9 to 32.1 nA.
    - Cause: the noise of a replica of its own reaches iout with 2 gm. The shared line's noise had
      cancelled against the ladder.
    - Fix: vzqo is vzq through a lowpass arm in qref (high-res poly, about 2.5 kOhm, with 34 pF):
      4.3 nA. The floor from 30 to 100 MHz is now -55 dB at ff_cold (was -42).
44. A quiet reference takes away a cancellation that thd_1m at ss_cold had relied on.
    - Symptom: thd_1m at ss_cold went from 0.93 % to 1.2-1.26 % with the new x ports.
    - Cause: the first cut's z ripple on vzq cancelled about 0.3 % of the ladder's HD2, which comes
      mostly from the cdu (review R1). The first cut with 1 nF on vzq gives 1.22 %. One x port alone
      has the same THD as before (0.18 % at +-60 mV).
    - Fix: none in the x ports. The cdu's HD2 is open.
45. Tails at gm/I 6 (vbq unit W=2 L=4) took the linear range down to 68-91 mV.
    - Cause: the tail's vdsat rose to 0.33 V at ss_hot, against V(a) of 0.46 V. Raising vzq puts the
      cdu's output cascode in triode at ss_hot.
    - Fix: reverted. The tails stay at W=4 L=4. Their noise is bounded by headroom until the z window
      can move.

## filter, after the third pass

46. The merged third pass drew 8.04 mW at tt, over the 8 mW limit (signoff run of 2026-12-23,
    about 12:18 UTC). Cause: the cdu's followers at 80 uA and the x ports' uncascoded PMOS
    sources each added about 0.3 mW, each checked alone against the old other half. Fix: the
    followers back to 70 uA (14 vbpf units): 7.74 mW (power bench, tt, 12:27 UTC, extracted).
47. thd at ss_cold rose to 1.07-1.21 % once the output pair took its own filtered reference
    (schematic runs, 10:40-10:50 UTC). Cause: the z ripple on the shared vzq had been cancelling
    part of the ladder's HD2 at the output pair; a quiet reference removes it. Fix: the vzqo
    arm's capacitor cut from 34 to 5 pF (pole near 13 MHz): the arm still takes the 30-100 MHz
    ripple down (floor -51.5 dB at ff_cold) and passes enough in band that thd at ss_cold is
    0.96 % on the extracted cell with 70 uA followers (12:30 UTC). The margin to 1 % is small.
48. func_spur at ss_cold came to -29.6 dBc (limit -30) after the third pass (signoff run,
    about 12:18 UTC, extracted). The largest components are at 0.25-0.75 MHz, not at 20 MHz or
    a harmonic: a slow tail of the power-up inside the 5-13 us window (the x ports' pass
    lengthened start-up at ss_cold from 4.5 to 5.6 us). Not mended: on the pending list.

## pbias, fourth pass (design review R6)

49. A larger core mirror slowed start-up past the func window (signoff sim of 2026-12-23, about
    16:20 UTC, extracted cdta). Symptom: with every PMOS finger on pa at W=2 L=12 (six times the
    area) and MR, MD1 at four times the area, startup was 15.3 us at ss_cold, func_spur -19.0 dBc
    at ss_hot and the power bench 8.08 mW. Cause: the core's slow mode, C(pa) / (gm (1 - loop
    gain)), grew with the gate area to 4-5 us at ss -40 C, and the current overshot by 30 % after
    the start-up kick; the func and power windows (5-13 us, 8-10 us) fell inside the tail. Fix:
    the area went into parallel copies instead (the same current density, so the same C/gm), and
    a start-up assist charges the vbq line: startup 3.1-3.7 us at every corner.
50. Re-centring the core to meet atten_20m over mismatch took thd_1m over its limit (signoff run of
    2026-12-23, 16:50-16:58 UTC, extracted cdta). Symptom: with L(MR) 5.81 -> 5.83 (unit current
    -2.3 % at ss -40 C) both mismatch rows at the outer corners were met (3.5165 MHz, 38.005 dB),
    but thd_1m at ss_cold came to 1.016 % (0.965 % before). Cause: a smaller gm swings the z nodes
    further for the same input, and the thd at ss_cold had a margin of 3.5 %. Fix: L(MR) back to
    5.81; atten_20m_mismatch stays on the pending list (37.685 dB, 1 of 30 samples outside).
51. Slow transistors with low MIM and resistor corners at -40 C, 1.62 V miss the passband peak and
    the Butterworth shape (`make crossings`, 2026-12-23, 17:36-17:45 UTC, extracted cdta): peak
    0.509 dB (limit 0.5), shape 1.052 dB (limit 1). Cause: the slow cells' excess phase (cdu and x
    ports) is largest at -40 C, and low capacitance puts the cutoff at 4.97 MHz, where that phase
    costs the most. The capacitor ratios were set on the locked corners, which pair slow transistors
    with high capacitance. Not mended: on signoff/pending (crossing_ss_low_c_cold).

## The Verilog-A model

52. The first model's cutoff was 7.7 % low, with no passband peak (model bench, signoff sim of
    2026-12-23, about 19:30 UTC, tt). Symptom: four models with rp, rn, rz, cz and static cubic
    x ports gave 4.43 MHz against the transistors' 4.795 MHz (extracted cdta), and a peak of 0 dB against 0.16 dB.
    Cause: the MIM ratios are leaned for the loops' excess phase (docs/attempts/shape.txt), and
    a model without that phase is over-damped. The fit showed where the phase sits: at 5 MHz the
    cdu's Iz/Ip lags by 2.9 degrees and Iz/In by 3.5, while an x port alone lags by 0.4-0.5.
    Fix: the model's differencing unit carries one pole per input (tp, tn), fitted from that
    phase; the x ports stay static. The error fell to 0.6 %, but the peak rose to 0.52 dB (item 53).
53. With the lag, the model peaked by 0.52 dB against the transistors' 0.16 dB (the same sim).
    Cause: z's admittance in CDTA1-3 is not a plain capacitor. The off output pair's quad gates
    sit on floating sources behind a high resistance. At tt the capacitance falls from 2.14 pF
    at 10 kHz to 1.42 pF above 20 MHz, and the conductance rises to 10-12 uS near the cutoff. That
    damps the loops, and a plain cz read at 5 MHz leaves it out. Fix: a series branch czs + rzs
    at z, fitted from the capacitance at 10 kHz and the capacitance and conductance at 5 MHz
    (at tt 1.42 pF + 0.72 pF in series with 75 kOhm). CDTA4, whose output pair is on, has none.
    Peak 0.07 dB, cutoff error 2.25 % at tt (model bench, signoff run of 2026-12-23,
    20:04-20:14 UTC).
54. The model's THD is lower than the transistors': 0.20 % against 0.46 % at tt for 30 uA at
    1 MHz, and 0.34 % against 0.96 % at ss_cold (`make records`, 2026-12-23, 20:51-20:55 UTC).
    Cause: the model's nonlinearity is static: a cubic of each x port against u, and of the
    cdu's Iz against Ip and In, all fitted by slow ramps. The transistors' HD2 at 1 MHz is
    dynamic: the cdu's follower-drain capacitance returns a signal current to the n output
    cascode (design review R1). The model's HD2 is 12-20 dB under the transistors'; its HD3 is
    within 3 dB at tt and ss_hot. Beyond the fitted range (|u| <= 0.1 V, about 45 uA in) the model
    goes on linearly, so its THD flattens near 1 %, while the transistors' reaches 11-16 % at
    120 uA. Not mended: the records state it (docs/records.md), and the model's im3 is optimistic
    by as much as its HD3 is.
55. At ss_hot the cutoff stops rising with the code above code 24 (trim bench, signoff run of
    2026-12-23, 20:04-20:14 UTC, extracted cdta). It peaks at 5.13 MHz at code 24, then falls
    to 2.85 MHz at code 28. The code nearest 5 MHz there is 25, on the falling side, with 10.6 %
    THD. Cause not found yet. The coded x-port current at 85 C and a high code is 1.6 times the
    nominal or more, and at 1.62 V a quad tail or an x mirror probably runs out of headroom.
    The trim row, which judges only the distance from 5 MHz, is met (0.665 %). Not mended: on
    signoff/pending (trim_fold_ss_hot). Mended by the cascoded x mirror of the fourth pass: fc
    rises with every code from 4 to 31 at every corner (trim bench, signoff run of 2026-12-24,
    02:41-02:51 UTC), and the item has left signoff/pending.

## Dynamic range: the x ports, the cdu and the drawn cell again (design review R9-R14)

Runs named by their UTC time on 2026-12-23/24; "schematic" and "extracted" say which cdta was simulated.

56. The cross-summed quad at n = 10.5 gave HD3 1.0 % at 30 uA (xport_hd block bench, ss -40 C, schematic,
    about 23:10), against 0.42 % before. Cause: the small devices' drains moved from vdd to da and x (VDS
    0.5-0.6 V instead of 1.3 V): less DIBL, a weaker small device, a larger effective ratio, so the quad
    over-corrected. Fix: n = 9 (2 : 18 fingers), HD3 0.19 %; later n = 9.1 at L = 2 (item 60).
57. The first cascode bias of the x mirror (MNB W=1 L=4) left the diode MN1 in triode (VDS 0.12 V against
    vdsat 0.25 V at ss, 85 C, schematic .op). Cause: vc = VGS(MNB) only 0.94 V. Fix: the diodes and
    cascodes resized, MNB narrower (vc 1.01-1.35 V).
58. With the new x ports the cutoff rose 10 % and the passband peaked 0.70 dB (ac tt, schematic, about
    23:25). Cause: the old biased-off output pairs were not off: current leaked vdd -> M2 -> M4 -> da ->
    MN1, and each off quad loaded z with 0.5-0.7 pF and 6-8 uS below 5 MHz; that loss had damped the loops
    and hidden the ports' excess phase. The new off pair is off (its cascode gate at 0 V). Fix: the MIMs
    re-centred and a phase-lead MIM in each x port (item 59).
59. A phase-lead MIM from z to x made the cdu's input loop ring (stab, ss_cold, schematic: 21 % overshoot,
    2.65 dB). Cause: on x the capacitor lands on the next cdu's input, whose follower loop it slows. Fix: the
    MIM into g2, the source of the mirror's output cascode, inside xmirror: the same lead, and x sees only
    MN2C's drain (4.5 %, 0.12 dB). Into da it gave lag instead (a 3.1 dB peak).
60. quad_linear_range_lowhot fell to 84.8-91.1 mV (limit 100, met before) with the cross-summed quad (quad
    bench, ss and ff at 85 C, 1.62 V, schematic, 23:45-00:14). Cause: the tails follow temperature, so the
    quad sits nearer strong inversion hot and n = 9 under-corrects there; and M4 drains into da, which sat
    at the mirror diode's VGS and falls as z rises while M4's source follows z (its margin over vdsat
    0.25 -> 0.11 V at +100 mV). Fix: the mirror diodes W=12 -> 6 (da 0.15 V higher) and the quad at L = 2,
    n = 9.1: 103.2 and 100.4 mV (schematic, 00:59-01:12 UTC).
61. The cdu's shunts at lower gm/I (W/L 10 or 8) broke the filter's shape (tt 1.04 dB) and, with smaller
    compensation, the n loop's overshoot (10-14 % at ff_cold) (schematic, about 23:30). Cause: the follower
    loop's bandwidth falls with the shunt's gm, while the level shift's pole stayed where it was. Fix: the
    level shift's current x 3.4 and ML wide and short, which moved that pole up; W/L 10 with CFn 5 pF and
    CFp 1 pF (docs/attempts/cdu.txt, N10-N13). The cdu's noise fell 1.1-1.3 dB, not 3.
62. vcp raised (MBP W=1 -> 3) to open the z window cost THD at ss_cold (0.867 -> 0.908 %, schematic). Cause:
    the PMOS mirror now rests 0.08-0.13 V from triode and nears it at the current peaks. Fix: its cascodes
    MPDC/MPOC W=160: 0.889 %, the same z window (z may rise 172 mV above vzq at ss_hot, was 29 mV).
63. On the extracted cell the x ports' HD2 came back: thd at ss_cold 0.875 % against 0.52 % on the
    schematic (signoff sim, 00:12-00:17 UTC; the same deck with the schematic cdta, 00:20). Cause: the metal3
    trunk of z ran beside the tails' bias line vbq (37 fF): z rides on vbq and modulates every tail, so
    every gm moves with the signal, which mixes it into its second harmonic. Removing the extraction's
    couplings that touch vbq, vbqo, vbp or vbpo gave 0.58 %, the z-vbq coupling alone 0.65 %. Fix: the
    bias lines on their own tracks beyond a vss shield in the channel (z-vbq 0.2 fF): 0.637 % (00:35).
64. On the extracted cell the n follower loop overshot 11.0 % at ff_cold (stab, 00:12-00:17; limit 10 %,
    schematic 6.9 %). Cause: the extracted x nodes (about 170 fF of wiring each, two x ports on n) and the
    couplings around the cdu slow the n loop. Fix: the cdu's second noise pass moved the level shift's pole
    up and put the n loop's compensation in CFn: 9.06 % (00:37-00:40).
65. The kit's well diode (sky130_fd_pr__model__parasitic__diode_pw2dn) on the quads' nodes a and b gives a
    wrong operating point in the filter: with one such diode on one node a, that quad's a and b moved 16 and
    44 mV while the diode carried 1.4 pA, the cutoff rose 38 %, and every transient aborted (timestep too
    small) (ngspice on the ac and thd decks of 00:37, 00:50-01:00). A 0.18 pF capacitor in its place moved
    the cutoff 2 %. Cause: the model's series resistance is scaled by the area and comes to about 2e-12 Ohm
    at these areas, which leaves the matrix ill-conditioned. signoff's pex check also refuses the diodes
    (devices that the schematic lacks; Magic extracts none, so the schematic cannot have them either). Fix:
    the well junctions go into the simulated extraction as capacitors, each the kit diode's capacitance
    (tools/merge_fingers.py).
66. The first netlist with the well capacitors failed in ngspice ("device already exists", model bench,
    01:05). Cause: Magic names its capacitors Cw<k>, as the new ones were named. Fix: Cwell<k>, and the joined
    devices XM<k>, apart from Magic's X<k> (a joined device X51 had shared its name with a MIM).
67. With the well junctions in the extraction, the quad at L = 2 and CC 13.25 um, the Butterworth shape at
    ss_cold reached 1.76 dB and the floor at ff_cold -49.4 dB (ac, 01:15, extracted; limits 1 and -50). Causes:
    the junctions on a and b add a lead of their own, so CC over-led at -40 C (the response falls too slowly
    from 1.3 f3db on); the larger quad gates couple z into vzq and vzqo more (design review R4). Fix: CC 12 um,
    the vzq decoupling 34 -> 68 pF and vzqo's 5 -> 10 pF in qref: shape 0.47-0.93 dB, floor -53.8 dB at
    ff_cold (ac decks rerun with each change, 01:15-01:19).
68. Merging the cdu's and the quad's second passes took the drawn cell to 50,572 um2 (make layout, 01:13;
    budget 50,000). Cause: the cdu's CFn, 50 x 50 um right of the cdu's rows, became the cell's widest part.
    Fix: CFn drawn 40 x 62.5 um (the same 2,500 um2): 47,997 um2.
69. dc_gain_mismatch, met on the signoff run of 01:41-01:58 UTC (-0.49 dB at worst), missed again
    on the runs of 02:17-02:27 and 02:41-02:51 UTC (-0.63 dB, sample 4), and f3db_mismatch_outer at
    ff_cold reached 6.518 MHz on the 02:17 run, after only a layout change (pocket fingers of two
    widths no longer share a contact) and MNB at L = 5.7. Cause: the draws follow the netlist's
    devices, so another netlist is another set of 30 samples; with a DC-gain sigma near 0.2 dB and
    a cutoff spread near +-10 %, the rows sit at their edges. Fix: the MIMs 1 % larger (f3db over
    mismatch 3.548-6.460 MHz); dc_gain_mismatch is back on signoff/pending.
70. Supply rejection at 1.62 V, -40 C: 26.7 uA of load current per volt of vdd at 10 kHz, 29.0 at
    1 MHz (psr, ss_cold, schematic, 03:31 UTC; limit 5). Causes: the follower replica's feed MRT, a
    vbpf unit, had 0.097 V under vg against a VDSAT of 0.163 V (triode: vg moved 0.19 V per volt of
    vdd, and iin's source took the inputs' ripple as signal); and MTp, MTn, near triode too, sat 20 mV
    apart (the n shunt at L=2 against the p shunt's 2.8), so their output conductances (16.5 and 22.2
    uS) left their supply current in Iz. vg itself cannot come 0.25 V under vdd: it is vcm + VGS(M1)
    (0.81 + 0.72 V); a body tied to the source would give only 0.11 V and needs a pocket. Fix: MRT in
    weak inversion (W=40 L=1, VDSAT 0.064 V) from a local diode MRD on a cascoded vbnf unit, and MLn
    W=65 (MLp 40), whose lower VGS brings dn to dp: 1.9 uA/V at 10 kHz (ss_cold, extracted).
71. Matching MTp's and MTn's output conductance costs THD and DC gain at ss_cold (thd 0.19 -> 0.53 %,
    dc_gain +0.01 -> -0.17 dB, schematic; tt unchanged). Cause: the base's HD2 and gain there leaned on
    MTn's larger conductance near triode, which offset the p side's; every change that brings the two
    together or lowers both (the n shunt at the p side's size, MLn wider, MT at L=2) loses that. The n
    shunt at L=2.8 (first kept) also loaded gn: the shape at ss_cold went 0.90 -> 1.06 dB (extracted,
    limit 1). Fix: MLn instead (shape 0.90 dB). Not mended: thd at ss_cold 0.35 -> 0.70 %, at ss_hot
    0.64 -> 0.78 % (extracted, within the 1 % rows), and so dynamic_range 54.8 -> 50.6 dB at ss_cold,
    48.5 -> 47.6 dB at ss_hot (docs/attempts/cdu.txt N14-N21); MLn at W=40 keeps them and misses
    psr_10k (21.6 uA/V at ss_cold, 5.5 at ss_hot).
72. psr_1m is not met on the extracted cell (6.3 uA/V at ff_cold to 19.0 at ss_hot; schematic 1.6 to
    13.8). Causes: pbias's vbp line moves 0.05-0.17 V per volt of vdd against vdd (the 1 MHz path at
    ss_cold and ss_hot, through qref's MP1 into vzq and through the x mirrors: with vbp ideal, 0.9 and
    2.4 uA/V), and on the drawn cell the pockets' well junctions (234 fF from each quad's a and b to
    the deep n-well on vdd) and the wiring's capacitance to vdd (2.6 and about 4 uA/V at tt). Not mended
    in the cdu; on signoff/pending.
73. The drawn cell with the supply-rejection devices came to 50,098 um2 (budget 50,000), and its first
    extraction did not match (MRN and MRDC read as W=2.85 L=0.81 and W=2.325 L=0.31). Causes: the cdu's
    rows, wider by MRD/MRT, pushed CFn (right of them) past the x ports' row; MRN (L=1) and MRDC
    (L=0.5) shared a contact in one finger group. Fix: CFn 36 x 69.45 um (the same 2,500 um2) and each
    of MRN, MRDC in a group of its own: 48,811 um2, LVS match, DRC clean.

## pbias, fifth pass: the vbp generator, power-down, the start-up assist (design review R11, R12)

Runs of 2026-12-24 on the schematic cdta (operating points of the whole filter, and signoff sim runs).

74. The common-gate vbp generator put vbp at 16 mV at ss_hot (operating point, about 03:36 UTC).
    - Cause: the common gate MCG's body on vdd raised its VSG (body effect) and held MPP's drain at
      1.28 V, leaving MPP 0.34 V: MPP in triode, the loop drove vbp to the rail.
    - Fix: MCG's body on its source (an n-well of its own): the drain sits at 0.92-1.31 V.
75. The x mirror's diode/tail ratio fell from 1.39 to 1.26 over the codes at tt (about 03:38 UTC).
    - Cause: MPP's drain was held at a fixed level while the x mirrors' da rises with the code
      (VGS of MN1): MP1's VSD fell from 1.0 to 0.55 V against MPP's fixed 0.8 V (L = 2).
    - Fix: MCG at W=4 L=2, whose VSG grows with its coded current as da does.
76. The ratio fell by 10 % more at ff_cold, code 31 (about 03:40 UTC).
    - Cause: the vbq diode's cascode (W=4) squeezed the diode's VDS to 0.16 V at code 31, while the
      tails sit at 0.42 V: the tails ran 10 % above the unit current.
    - Fix: the cascode at W=16 (MQ2C scaled with it).
77. Power-up took 4.9 us at ss_cold (startup bench, prototype, about 03:42 UTC).
    - Cause: vbp starts at vdd and only MQ0 (0.6 of a unit) pulled it down: 0.2 V/us on 20 pF.
    - Fix: a slew aid (MKI, MKU, MKD) pulls vbp down while MPP's drain is low: 2.5-4.0 us.
78. The filter settled at 6.2 mA with vbp at 8 mV (about 03:44 UTC).
    - Cause: the slew aid's node was named ns, the core's source node: the aid shorted the core.
    - Fix: the node renamed (nk). Every new net name is now checked against the cell's nets.
79. With the diode current at 1.37 times the tail, the cutoff folded at ss_hot above code 17 (trim,
    ss_hot, 03:47 UTC): 4.44 MHz at most, THD at the trimmed code 1.19 %.
    - Cause: at 1.62 V, 85 C the x mirror's MP1 leaves saturation (its VSD is vdd - VGS(MN1)); in
      triode it shunts da and the port's two paths part. The old generator starved there and so
      kept MP1 saturated by accident.
    - Fix: a headroom limiter (MPR, MXD, MLF) that lowers the ratio where MP1 nears the edge of
      saturation: the cutoff rises with every code (ratio_min 1.0107), THD 0.50 % at the trimmed code.
80. A limiter that fed vbp limited nothing (about 03:50 UTC).
    - Cause: at equilibrium MPP carries MQ2's and MQ0's currents whatever else feeds vbp.
    - Fix: the limiter feeds MQ2 beside its cascode (drain on nq2), so MPP is asked for less.
81. A limiter on 4 vbp units was too weak (trim, ss_hot, 03:58 UTC): THD 0.92 % at the trimmed code.
    - Cause: the replica's current (4 units) bounds what the limiter can take from MQ2.
    - Fix: 8 units (MPR W=16) and MXD W=2.5: THD 0.50-0.53 % at the trimmed code at ss_hot.
82. With MXD at W=2.5 the quad's linear range at 85 C, 1.62 V fell to 97.9-98.3 mV (rows
    quad_linear_range_lowhot, limit 100; quad bench, signoff sim of 04:46-04:52 UTC).
    - Cause: at 1.62 V, 85 C and code 16 the limiter had not acted yet, so the x mirror's MP1 ran at
      1.37 x the tail with little VSD left, and qref's vzq rose 14 mV with the vbp current; a swing
      of z then took MP1 to the edge sooner.
    - Fix: MXD W=2, so the limiter acts one step earlier: 103.2-103.9 mV (as before this pass).
83. With MXD at W=2 the quad's linear range at fast, 85 C, 1.62 V came to 99.7 mV (quad, ff_cold at
    85 C 1.62 V, signoff sim of 05:22-05:25 UTC; 100.2 with W=2.5, 100.4 before this pass).
    - Cause: there the limiter already acts at code 16 and took the diode current to 1.055 x the tail
      (1.073 before this pass); the range's end at fast, hot is set by the diode current, not by MP1.
    - Fix: MXD W=2.25: 101.8 (ff), 101.7 (tt), 103.2 mV (ss) at 85 C, 1.62 V (05:31-05:34 UTC).
84. The first drawn qref failed DRC (signoff run signoff/qref.toml, 2026-12-24 03:34 UTC): nwell.7 (deep
    n-well to n-well under 4.5 um), nwell.2a and hvi.5 between the replica's pocket and the PMOS row on it;
    m1.4/m1.5 at the resistor guard ring's contact strip; m3.6 at the resistor's via stacks. Causes: the
    pocket lay directly under a PMOS row (the cdta parts them with NMOS rows); the strip was placed from the
    resistor cell's fixed box, not its ring; via2 and via3 pads alone leave 0.16 um2 of metal3. Fix: the NMOS
    row between the pocket and the PMOS row, the strip on the measured ring, 0.4 x 0.8 um of metal3 at each
    stack: DRC 0 (03:35).
85. The drawn pbias failed LVS at once: "the schematic holds ideal elements" (Cw1-Cw8, the estimated wire
    loads of pbias.sch; 03:38). Cause: a drawn cell keeps no wire loads. Fix: make netlists writes
    build/netlists/pbias_drawn.spice without them, against which pbias is judged and extracted, until the
    schematic drops them.
86. The first drawn pbias failed DRC (03:38): nwell.2a and hvi.5 between PMOS rows stacked on one another,
    their n-wells 0.2 um apart (the cdta never stacks two PMOS rows), and LU.3 (p-diffusion over 15 um from
    an n-tap) in a PMOS row with 13 bars under its fingers. Fix: the column joins the n-wells of two PMOS
    rows on one net across the gap; the small PMOS devices in two rows. DRC 0 (03:39).
87. A mirrored row of pbias's mirror array came out 11 um narrower than its original (make layout, 03:37).
    Cause: after a diffusion break the row turns a pair D S S D, so every later pair breaks too; an odd
    finger in mid row broke the run one way and not the other. Fix: the pairs run between idle fingers on
    the common source, and an odd finger sits at a row's end between idle fingers on its drain and on the
    source: every contact shared, mirrored rows as wide as their originals.
88. pbias drawn to its fifth-pass schematic failed DRC (2026-12-24 04:15 UTC): poly.2 and li.3 on runs of
    L = 0.15 fingers side by side (their gate pads closer than 0.21 um), and m1.2 on the 0.42 um fingers
    (each contact's metal1 stripe rose to 0.3 um, 0.125 um under the gate pad). Fix: each L = 0.15 finger in
    a group of its own; on fingers under 0.455 um wide the stripe stops at the contact's own metal1
    (fw - 0.155); no finger of the cdta is that narrow, so its cells are unchanged. DRC 0 (04:19).

## Power-down in the steady state

89. At code 0 the filter drew 20.0 uA at fast, 1.98 V, 85 C (pdown, transient, signoff run of
    2026-12-24, 05:54-06:16 UTC, the three extracted cells; 4.2 uA at typical, 85 C), and at the
    operating point 56.9 uA there, 33.9 uA at tt and 12.2 uA at ss_cold (06:20 UTC): the 20 us
    transient had not reached the steady state, so the schematic's 0.4 uA and the first rows hid it.
    - Cause: each cdu's level-shift sources MKp, MKn have their gates on vcm, which stays at vdd/2
      when the code goes to 0. In CDTA1, whose p input rests at vcm through the source's 20 kOhm,
      the follower M1p cannot pull dp below vcm, and the off MTp's leakage charges dp up: the level
      shift MLp turns on into MKp (56.5 uA of the 56.9).
    - Fix: the cdus' vcm (vcmi) comes through a transmission gate in pbias (MVN, MVP) that opens at
      code 0, and MVZ takes vcmi to vss: 0.36 uA at the operating point at fast, 1.98 V, 85 C, 4 nA
      at tt (06:27 UTC). A first switch at W=4 took iin_rest to -30.2 mV at ss_cold (the replica's
      return current across it) and the stopband floor at tt from -56.6 to -50.5 dB (z ripple into
      vcmi); at W=40 they are -4.2 mV and -55.6 dB (ac, 06:24 UTC). The pdown bench now prints the
      operating-point current too (rows idd_off_dc, idd_off_dc_hot). With MVN a standard NMOS the
      signoff run of 06:29-06:50 UTC gave psr_10k 9.48 uA/V at ss_cold (limit 5; 1.79 before the
      switch): there MVN's VGS is only vdd - vcm = 0.81 V, and the replica's supply-dependent current
      across the switch moved vcmi. MVN lvt: 2.55 uA/V (psr, ss_cold, 06:55 UTC).

## tclk: the tuned mode's phase generator and clock detector (schematic, benches/blocks/tclk.sp)

90. The non-overlap was 0.79 ns at fast, 1.98 V, -40 C in the first cut (limit 1 ns). Cause: the
    feedback delay, three inverters at L = 0.5, shrinks with fast devices. Fix: feedback inverters
    at L = 1.25, giving 1.57 ns at ff -40 C; the phase-high time stays 21.4 ns at ss 85 C.
91. The clock detector fell 136 ns after the last edge at tt, too close to the 100 ns between edges
    at a 10 MHz clock. Cause: the detector's source PMOS, W = 0.42 L = 10 with its gate at vss,
    gives 1.3 uA. Fix: L = 20 (0.54 uA at tt) and a 15 x 15 um MIM, giving 0.36-1.02 us over the
    corners (run T6, 14:01-14:04 UTC).
92. A PMOS of W = 0.42 and L = 25 or 40 failed in ngspice with "could not find a valid
    modelname". Cause: the kit's pfet_01v8 has no bin beyond L = 20 at that width. Fix: L = 20
    and a larger MIM.
