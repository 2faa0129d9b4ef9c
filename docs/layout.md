# The drawn CDTA

`layout/cdta.tcl` draws the CDTA (`cdu` and four x ports, each a `quad` and an
`xmirror`) in Magic on SKY130, on the fourth-pass cells (cross-summed quad with 2 and 18
fingers, tails of 10 units, cascoded NMOS mirror with its phase-lead MIM; cdu with the wider
PMOS output cascode). It places the kit's device generators (one finger a
cell), its own finger orders, and its own wires. `make layout` runs it and writes
`build/layout/cdta.gds` (its Magic cells in `build/layout/cdta/`), and `build/layout/cdta.fingers`,
the table of every drawn finger's diffusion, the taps and the wells that `make extract` reads.
What the drawn cells share (the finger, the row, the column, the trunks, the ports) is in
`layout/common.tcl`, which `cdta.tcl`, `qref.tcl` and `pbias.tcl` source; the bias cells are
described at the end of this page.
`signoff/cdta.toml` judges the cell alone: DRC, LVS, extraction and one row at every
locked corner.

![The drawn CDTA](cdta_layout.png)

`tools/layout_png.py` draws the picture from `build/layout/cdta.gds` (KLayout, batch mode;
the cell of 2026-12-24, 00:10 UTC). The channel of metal3 trunks is on the left. From the
bottom up come the four x ports, each five rows: the xmirror's PMOS (with MP3 at its end),
then a tail row, then the quad's two pocket rows in one deep n-well, with the mirror's
phase-lead MIM (CC, z to g2) right of them, then the second tail row with the mirror's NMOS
(MN1C and MN2C, MN1 and MN2, MNB). The cdu's five rows are at the top, with the two MIMs of
its compensation on their right.

## Wells of the quad (design review R7)

Each quad's lvt devices have their bodies on their source nodes, a (M1, M3) and b
(M2, M4). So each node needs its own p-well, isolated in deep n-well. The two ways out
were:

- Isolated p-wells, two half pockets per node, placed in common centroid. This keeps the
  circuit as designed.
- Bodies at vss, with the quad re-centred. The body effect would then move each source
  node's threshold with the signal. That is a change to the circuit (n, vzq and the z
  window at ss_cold all rest on body = source), so it was the fallback only if pockets
  proved impossible.

**Choice: isolated p-wells, a b over b a.** Each node's fingers are split over two half
pockets. The first pocket row holds a' b', the second b'' a'' (the first row mirrored), and
both rows share one deep n-well: their n-well frames overlap into the strip that parts the
upper pockets from the lower ones. An n-well frame surrounds each row, and an n-well strip
separates its two pockets. The frame has an n-tap at each end, tied to vdd. Each half
pocket has a p-tap ring tied to its own node. A half pocket of the first row holds, left
to right, an idle finger on the small device's drain net, the small device's fingers, the
wide device's fingers, and an idle finger on the net of the contact before it; the second
row is the first drawn right to left (the script reads the first row's fingers back), so
the two rows are exact mirrors and each device needs an even nf. The tails lie outside the deep n-well,
in two rows in p-substrate (body vss), in a b b a pairs mirrored between the rows.

Until 2026-12-23 the four half pockets lay in one row, a b b a, 204.0 um x 13.5 um on the
third-pass cells (42-finger wide devices): that row set the cell's width, and the cell was
226.0 um x 308.5 um = 69,717 um2, over the 0.05 mm2 budget. In two rows each pocket row was
102.8 um x 13.5 um on those cells, and is 55.1 um x 13.5 um on the fourth-pass cells (18-finger
wide devices); the widest row is now the xmirror's PMOS (113.4 um), then the second tail row
with the mirror's NMOS (99.1 um).

Centroids of the quad's devices, as the script prints them (`make layout`, 2026-12-24
00:09 UTC), about the middle of the two pocket rows: in x, M1, M2, M3 and M4 all at 0.00 um;
in y, all four at 0.00 um. Each device has half its fingers in each row (9 and 9 of the wide
ones, 1 and 1 of the small ones), and the second row is the first mirrored, so every
device's centroid is the middle of the pair of rows (on the third-pass cells, 21 and 2 a row,
also 0.00 um). Both tail rows together are exactly common-centroid: MTA and MTB sit at
22.48 um and 30.54 um in one row and the other way round in the other (5 fingers each a row:
an odd count leaves 8.1 um within a row). At the 0.5 mV per 100 um threshold gradient of
design review R8 that is 0.04 mV within one row, and it cancels between the rows. The
mirror's pairs (MP1/MP2, MN1C/MN2C, MN1/MN2) are interleaved pair by pair in one row each.

## Placement rule for the four instances (design review R8)

The filter's DC gain is a ratio of x ports in different CDTAs. No centroid inside one cell
covers a gradient between instances, so the four CDTAs of the filter must be placed as
follows:
- in one row, in the same orientation (not mirrored);
- with the bias lines (vbq, vbp, vbpc, vbnc, vzq) running alongside the row, not fanned
  out from one side.

## Figures

Signoff run of `signoff/cdta.toml` (`-j 4`) on 2026-12-24, 02:16-02:17 UTC, final cells (the
x ports' fourth pass with the quad at L = 2, the cdu's second noise pass), after `make extract`
of 02:16 UTC (extracted, parasitics "c"): **SIGNOFF PASS** (lock, drc, lvs, pex, spec, faults).
- **Area:** 132.8 um x 361.5 um = 47,997 um2, or 0.0480 mm2 against the 0.05 mm2 budget
  (figure `cdta.area_um2` of that run; `make layout` prints the same). History of the area, each
  from `make layout` at the time: single pocket row, third-pass cells, 69,717 um2 (2026-12-23
  22:59 UTC); pocket rows split, rows 0.8 um apart, trunks at 0.8 um, 50,282 um2 (23:08 UTC);
  rows 0.6 um apart (ring to ring), 49,694 um2 (23:10 UTC); trunks at a 0.7 um pitch, 48,771 um2
  (23:30 UTC); the x ports' fourth pass, 49,259 um2 (2026-12-24 00:10 UTC); with the cdu's second
  pass 49,844 um2 (00:50 UTC); with the quad at L = 2, 50,572 um2, over the budget (01:13 UTC);
  the cdu's CFn drawn 40 x 62.5 um instead of 50 x 50, 47,997 um2 (01:17 UTC); the cdu's supply-rejection devices (MRD, MRT W=40, MRN, MRDC, MLn W=65), with CFn drawn
  36 x 69.45 um, 133.5 um x 365.7 um = 48,811 um2 (2026-12-24 04:17 UTC; `signoff run
  signoff/cdta.toml` of 04:17-04:18 UTC: SIGNOFF PASS, DRC 0, LVS match).
- **Bias lines apart from z:** the channel's tracks come in three groups from the column
  leftwards: the signal and local nets, then vss alone as a shield, then the x ports' coded bias
  lines (vbq, vbqo, vbp, vbpo). z ran beside vbq before (37 fF), and z riding on vbq moved every
  tail with the signal: HD2 (docs/failures.md, item 63). Now z to vbq is 0.2 fF.
- **Fingers of two widths** never share a diffusion contact (their contacts sit at two heights),
  so a quad whose small and wide fingers differ by a few nm still draws clean.
- **DRC:** 0 errors in the kit's KLayout deck and in Magic's full rules (same run).
- **LVS:** a match by netgen against `build/netlists/cdta.spice` (same run). That netlist is
  made by `make netlists` from the three leaf netlists and `spice/cdta.spice`, and is free
  of wire loads.
- **Extracted wiring capacitance:** 8.46 pF in all on the final cells (`cdta.wiring_fF` =
  8460.8 of the 02:16 UTC run; it counts the wells' junction capacitors, 2.01 pF). On each
  signal net, every capacitor of Magic's extraction that touches it (`build/extracted/cdta.spice`,
  02:16 UTC): z 386 fF, vzq 156 fF, x1 175 fF, x2 163 fF, p 48 fF, n 58 fF (vzqo 125, xo1 148,
  xo2 133, vbq 170 fF). On the cells of 00:10 UTC: 5.34 pF; z 388 fF, vzq 143 fF, x1 172 fF, x2 160 fF,
  p 52 fF, n 63 fF (vzqo 114 fF, xo1 146 fF, xo2 132 fF). On the third-pass cells in two
  pocket rows (23:29 UTC): 6.43 pF; z 367, vzq 198, x1 153, x2 160, p 52, n 63 fF. On the
  single-row third-pass cell (`signoff extract`, 2026-12-23 23:12 UTC): 6.41 pF; z 362,
  vzq 185, x1 150, x2 155, p 51, n 61 fF. The schematics had estimated 20 fF on z and vzq,
  and 30 fF on x.

Row `cdta_dc_gain` (bench `cdta_dc`): the DC current gain x2/p of the extracted cell as a
lossy integrator. x1 is fed back to n, z sits on a 4 pF MIM, and p is driven through
20 kOhm || 0.5 pF. Bias comes from the project's pbias (nominal code 10000) and qref. The
limit is +-0.15 dB, the filter's budget for the systematic DC gain.

| corner | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| gain_dc_db (extracted, fourth-pass cells, 2026-12-24 00:10 UTC run) | -0.0213 | -0.0318 | -0.0218 | -0.0183 |
| gain_dc_db (extracted, third-pass cells in two pocket rows, 23:30 UTC run) | -0.0175 | -0.0232 | -0.0205 | -0.0158 |

Fault `m3_finger_in_pocket_b` (`tests/faults/m3_finger_in_pocket_b.patch`): one finger of
each quad's M3 is drawn at the outer end of node b's half pocket in the first pocket row (and,
mirrored, in the second), so its body is b. LVS refuses the layout (34 lvt devices against
30, an M3 drain on each x port; `signoff extract` on the patched script, third-pass cells,
23:29 UTC), and the faults check of the 00:10 UTC run counts the fault as caught.

Fault `xmirror_long_l` (`tests/faults/xmirror_long_l.patch`, a row of
`signoff/pawl_ladder.toml`) is remade on the cascoded mirror: MN1 and MN2 at L = 4 in
`xschem/xmirror.sch` and in the layout's table alike. With it LVS still matches (`signoff
extract`, 2026-12-23 23:58 UTC; 134.5 um x 371.0 um). It is no longer planted: the model's x
ports now carry the mirror's pole, fitted from the cells, so the model follows the longer mirror
(model_f3db 0.39-4.92 % over four corners, model bench of 2026-12-24, 01:29-01:35 UTC; see
model/README.md), and `xc2_tail_bias` takes its place.

## Junctions and wells in the extraction (design review R14)

Magic gives a net's diffusion to the devices on it as it finds them. On the single-row cell
(`signoff extract`, 2026-12-23 22:59 UTC) all of vdd's n-diffusion, n-tap rings included,
landed on one idle finger pair of the output quad: as = 479.0 um2, ps = 2880 um, from vdd to
node xq4_b, about 0.5 pF that the chip does not have. Each pocket's idle finger on a and b
got 26.5 um2 (the p-tap ring's share), vss's idle tail fingers 175.3 um2, and the cdu's MOS
capacitor MCDp 20 um2 more than its own diffusion; the finger merge summed them.

Now the layout script writes, for every finger it draws, its diffusion on each side of the
gate (0.29 um for every generator used here) and whether a neighbour shares that contact
(`build/layout/cdta.fingers`). `tools/merge_fingers.py` gives each joined device the
junctions of its own fingers: a shared inner contact split between the two neighbours,
an outer one whole (so a device's own inner contacts count whole, as the kit's xschem
formula counts them). It fails, naming the device, when an extracted device's fingers are
not all in the table, when drawn fingers are missing from the extraction, or when a
device's junction as written exceeds what its fingers can have (every diffusion whole).
Where Magic's own figure exceeds that bound, it prints the surplus by net, beside the tap
diffusion drawn on that net, and writes the fingers' figure instead.

On the fourth-pass cell (`make extract`, 2026-12-24 00:09 UTC): the largest junction in
`build/pex/cdta.spice` is 37.7 um2, the pg side of the cdu's MPDC (160 um in 16 fingers); the
quad's M3 has ad = as = 5.17 um2 (18 fingers), M1 0.57 um2 a side; every idle pair of the
pockets 0.86 um2 a side. Magic's surplus, not written: each da net +15.9 um2 and each x net
+14.7 um2, on one idle pair in a pocket (so from da or x to a pocket node; no tap is drawn on
these nets), vss +111.0 um2 (609.5 um2 of p-tap drawn), xcdu_qn +20.0 um2 on MCDp (no tap
on that net: the drawn MCDp has 5.51 um2 a side). With no n-diffusion of the quads on vdd
any more, vdd has no surplus. On the third-pass cells in two rows (23:29 UTC) the surplus was
vdd +511.0 um2 and +3071 um, all on one idle pair of xq3's b pocket (484.1 um2 of n-tap
drawn on vdd; +477.6 um2 on the single-row cell), vss +152.1 um2, each pocket node +25.1 um2
(77.1 um2 of p-tap), xcdu_qn +20.0 um2; the largest junction written 28.4 um2 (MPD), M3
ad = 12.63 um2, as = 12.06 um2 (42 fingers).

The wells: each pocket's p-well in the deep n-well is a junction from its node (a or b) to
vdd, and the deep n-well a junction from vdd to the substrate (vss). The C extraction lists
no device for either. The kit models them as `sky130_fd_pr__model__parasitic__diode_pw2dn`
and `..._ps2dn` (area in um2, perimeter in um). On the final cells each a and b node has
540.6 um2 and 144.2 um of p-well (two half pockets), the four quads' deep n-wells 5485 um2
and 635 um.

- **The diodes are refused.** signoff's pex check refuses them in the netlist that the rows
  simulate (`signoff run signoff/cdta.toml --only pex`, 2026-12-23 23:06 UTC): "build/pex/cdta.spice
  is not an extraction of this cell: model__parasitic__diode_ps2dn: 1 in the layout, 0 in the
  schematic (parallel ones as one); model__parasitic__diode_pw2dn: 8 in the layout, 0 in the
  schematic ...", as the kit's subcircuits too. In the schematic they fail LVS, since Magic
  extracts no such diode (`signoff extract`, 2026-12-23 about 23:20 UTC: "model__parasitic__diode_pw2dn:
  0 in the layout, 8 in the schematic").
- **The diodes also simulate wrongly here.** Instanced in the filter (ngspice on the ac and
  thd decks of the 00:37 UTC run, 2026-12-24), one diode on one node a moved that quad's a and
  b by 16 and 44 mV while it carried 1.4 pA, the cutoff rose 38 %, and every transient
  aborted (timestep too small). The model's series resistance scales with the area to about
  2e-12 Ohm. A 0.18 pF capacitor in its place moved the cutoff by 2 % (docs/failures.md, item 65).
- **So they are capacitors.** `tools/merge_fingers.py` writes each junction into
  `build/pex/cdta.spice` as a capacitor, as Magic writes every other parasitic: the capacitance
  of the kit's diode with the drawn area and perimeter, from a small ngspice run of that
  diode alone at tt, 27 C, with 1.4 V across it (vdd 1.8 V less the pockets' rest near 0.4 V;
  1.8 V for the deep n-well): 0.177 pF on each a and b, 0.592 pF from vss to vdd
  (`make extract`, 2026-12-24 01:17 UTC). signoff accepts that netlist, so **the rows are
  signed off with the wells' junctions**. What the capacitors leave out: the junction's
  voltage dependence (the nodes swing about 0.1 V) and its spread over the process corners
  (+-21 % on the unit capacitance).

What the junctions did to the filter (ac at every corner on the extraction with and without
them, 2026-12-24 00:55 UTC, extracted cdta of the third-pass x ports): the cutoff fell about
2.2 %, the 20 MHz attenuation 0.3-0.7 dB, the floor rose 0.8-1.7 dB, and the Butterworth
shape moved from 0.57 to 1.19 dB at ss_cold (0.96 to 0.53 at tt): each junction on a and b
gives the quad a lead of its own. The x ports' phase-lead MIM and qref's decoupling were set
again on the extraction with them (docs/failures.md, item 67).

## How the script draws

- **Device table.** The top of the script holds one line per device: kind, W, L, nf, and
  its drain, gate and source nets. A finger is W/nf wide. Each distinct finger is drawn
  once by the kit's generator (`sky130::sky130_fd_pr__nfet_01v8_lvt_draw`, `..._nfet_01v8_draw`,
  `..._pfet_01v8_draw`: one finger, gate contact on top only). Its box is then measured:
  the pitch at which two fingers share a contact, and the height of the gate pad.
- **Finger orders.** A row is made of finger groups. `abba` interleaves two devices pair
  by pair, `seq` repeats one device, and `{dummy NET}` adds an idle finger. A finger
  shares its left contact with its neighbour when the nets agree; otherwise the diffusion
  breaks. An idle finger at a group's end has its gate tied to its outer contact. Source,
  drain and gate then sit on one net, and LVS drops it.
- **Wiring inside a row.**
  - Metal1 joins the gates along runs of one gate net. Each run rises to a metal2 bar of its
    net above the row.
  - Every diffusion contact drops a metal1 stripe to a metal2 bar of its net below the row.
  - The tap ring (n-tap in n-well for PMOS, p-tap for NMOS) meets its net's bar on its
    left side.
  - Every bar leaves the row to the left.
- **Top cell.**
  - The rows are stacked by their measured boxes.
  - Each net gets one metal3 trunk over the span of its bars, with via2 at each bar. Nets
    whose spans do not meet share a track: 27 tracks at a 0.7 um pitch (0.4 um wide, 0.3 um
    apart; the via2 and via3 pads on a trunk are no wider than it).
  - Every bar sits on the 5 nm grid: a via whose edges round apart loses its cut in the
    GDS (the split pocket rows first failed LVS this way; failures note of 23:09 UTC).
  - Finger widths (W/nf) and finger places sit on the grid too: two devices with one finger
    width then place their fingers at one height (failures note of 23:31 UTC).
  - The quad's second pocket row overlaps the first by their n-well frames, so that their
    deep n-wells abut into one.
  - The MIMs (`sky130::sky130_fd_pr__cap_mim_m3_1_draw`) reach their trunks on metal4.
  - Every port is labelled on its trunk's top end, on metal3, and made a port in the order
    of `spice/cdta.spice`.
- **Junction table.** Each finger's diffusion each side of its gate and its shared
  contacts, each tap ring's diffusion, each pocket's p-well and each deep n-well go into
  `build/layout/cdta.fingers`, in the nets as the extraction names them (xq1_a, da1,
  xcdu_vg, ...).
- **MIMs.** The cdu's two sit right of its rows; each x port's phase-lead MIM sits right of
  its pocket rows, the narrowest of its rows. Their plates reach the channel on metal4, over
  rows that hold metal1 and metal2 only.
- **x ports.** The four x ports are the same five row cells, placed four times. At each
  place, the local nets are mapped to the cdta nets: db and x go to x1, x2, xo1 or xo2;
  vbq and vbp go to vbqo and vbpo for the output pair.

## Re-running on new sizes

1. Edit the device table at the top of `layout/cdta.tcl`: W (total), L and nf, as in the
   new schematics. Nothing else in the script holds a size. The quad's half pockets take
   nf/2 fingers in each pocket row (the script stops on an odd nf of M1 to M4), and the
   tails take nf/2 per row. An odd count within a row leaves a centroid residue, which the
   script prints. Rows, trunks and
   the channel follow the measured boxes.
2. Run `make netlists layout`. The log line `cdta: W x H um, area um2` gives the area, and
   the `centroids` lines in `build/layout/cdta.log` give the matching residue.
3. Run `make extract` for the LVS match alone (seconds) and the joined netlist with its
   junctions; it prints Magic's surplus by net and fails on a device whose fingers disagree.
   Then run `signoff run signoff/cdta.toml -j 2` for DRC, LVS, the row at the four corners
   and the fault (about a minute and a half).
4. Run `klayout -zz -r tools/layout_png.py -rd gds=build/layout/cdta.gds -rd
   png=docs/cdta_layout.png -rd width=600` for the picture.

If a new device or net is added:
- Add the device to the table, and its name to the group of the row it belongs in
  (`XROWS` or `CROWS`); a MIM goes in `MIMS` (cdu) or `XMIMS` (x port), top plate first.
- A net inside an x port's child keeps the extraction's name through `xmap` (xq1_a, da1,
  xm1_g1, ...), which the junction table needs.
- A new port of the cdta (for example a separate reference for the output pair) goes in
  `PORTS`, in the order of `spice/cdta.spice`. If it replaces a shared net in the output
  pair only, map it in `xmap` for x ports 3 and 4, as vbqo and vbpo are.

## In the filter

`signoff/pawl_ladder.toml` lists the drawn cdta with its layout and parasitics "c"; its
children are no longer listed, and the decks no longer include `spice/cdta.spice`. The
netlist that both configurations simulate (`extracted`) is Magic's extraction with each
device's parallel fingers joined into one multi-finger device (`make extract`,
tools/merge_fingers.py; docs/failures.md, item 36): one transistor a finger made the filter's
transients 10 to 25 times slower. Each joined device carries its own fingers' junctions
(above), and the wells' junctions as capacitors (above). signoff's pex check finds that
netlist matches the schematic. The quad bench keeps the schematic x port (it includes the leaf netlists).

## Threshold gradient across the four instances (design review R8)

Run: `make gradient PITCH=150` (tools/gradient_run.py), ac at tt on the extracted cdta with
every transistor of instance k shifted by 0.5 mV per 100 um times its position. The DC gain moves by at most 0.002 dB
in every placement tried; the cutoff moves with the distance between the CDTAs and the bias
(pbias and qref, whose replica sets vzq and the tails): -1.0 % with the row at a 150 um pitch
and the bias at one end, -4.2 % at a 600 um pitch, -0.01 % with the bias in the middle of the
row (2026-12-23 09:40 UTC, cells of the second pass). Placement rule: the four CDTAs in one
row, ladder order, same orientation, at the cell's own pitch, with pbias and qref at the
middle of the row and the bias lines run alongside.

# The drawn bias cells: qref and pbias

`layout/qref.tcl` and `layout/pbias.tcl` draw the two bias cells in the manner of the cdta: a
device table at the top, the kit's generators one finger a cell, the cell's own finger orders
and matching arrays, rows stacked in one column with their bars to a metal3 channel on the
left, ports labelled on metal3 at the top of their trunks. They source `layout/common.tcl` as
`cdta.tcl` does (the cdta draws the same cells as before the move: every Magic cell equal but
its timestamp, and `signoff/cdta.toml` SIGNOFF PASS at 47,997 um2). `make layout` draws all
three, `make extract` extracts all three (build/pex/CELL.spice, tools/merge_fingers.py), and
`signoff/qref.toml` and `signoff/pbias.toml` judge each cell alone (kind analog, the copied
`signoff/cdta.limits.toml`: the lock's corners for a drawn cell).

## qref

![The drawn qref](qref_layout.png)

**Area:** 89.2 um x 169.2 um = 15,101 um2 (`make layout`; signoff's figure `qref.area_um2` =
15,108).

**Rows, bottom up.** The vzq decoupling MOS capacitors MC1 and MC2 (8 fingers of 25 um x 20 um
each) in four rows of four fingers (84.5 um x 28.7 um), MC3 on vzqo (4 fingers of 14 um x 20 um)
in the fifth; then the three small rows at the left: the replica's pocket qQ (29.8 um x 14.3 um),
the tail replica qN, the vbp copies qP. The poly arm RF (res_high_po_1p41, L = 9.8 um, in the
generator's own p-tap guard ring, tied to vss) sits right of the small rows; its two ends and
its ring reach their trunks on metal4 over the rows (which hold metal1 and metal2 only).

**The replica MR is matched to the quads it copies.** It is the quads' small device drawn as
they are in the cdta: nfet_01v8_lvt at L = 2, body on its source node a, in an isolated p-well
of its own in deep n-well, with a p-tap ring on a, an n-well frame around it tapped to vdd at
both ends, and an idle finger on its drain net (vzq) at each end, so every one of its 8 fingers
has a neighbour on each side, as the quads' fingers have. The finger is 5.2 um wide against
the quads' 2.6 um (M1, M2) and 2.63 um (M3, M4): the schematic's nf = 8 keeps the rest density
(41.6 um at 40 uA = 5.2 um at 5 uA) in wider fingers. MB, the tail's headroom replica, is drawn
in the tails' own finger (W = 4, L = 4) between idle fingers on vss, as the tails are; MP1 in
the x ports' vbp unit finger (W = 2, L = 2) between idle fingers on vdd. The NMOS row qN parts
the pocket's deep n-well from the PMOS row's n-well (4.5 um at least).

**Wells in the extraction.** The pocket's p-well (304.8 um2, 76.1 um) is a junction from a to
vdd, written as 98 fF into `build/pex/qref.spice`; the deep n-well (387.5 um2) 66 fF from vss to
vdd, as the cdta's (tools/merge_fingers.py).

**DRC and LVS.** 0 errors in the kit's KLayout deck and in Magic's full rules, an LVS match by
netgen against `build/netlists/qref.spice` (`signoff run signoff/qref.toml -j 2`, 2026-12-24
03:40 UTC and again 05:43 UTC with pbias of 96c321d, SIGNOFF PASS both).

**Row `qref_replica_a`** (bench `benches/blocks/qref_rest.sp`): the extracted qref with the
project's pbias (schematic, code 16) and one x port (quad + xmirror from the schematic) on the same bias
lines, z held at vzq and x at vcm: the quad at rest, M1 and M3 at one gate voltage, so M1 runs at
its share of the tail, the density that MR copies. Figure: V(a) of the quad less V(a) of qref's
replica, that is VGS(MR) less VGS(M1 at rest). The limit, +-20 mV, is a fifth of the quad's
100 mV linear range (the bound of `quad_linear_range`): the replica sets V(a) at the tail's Vdsat
plus half the z window, and an error in a moves every tail's VDS by as much.

| corner | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| a_err_mv (extracted qref, pbias of 96c321d, 05:43 UTC run) | +0.13 | -2.76 | -10.12 | -0.92 |
| V(a) quad / replica, mV | 419.9 / 419.8 | 319.9 / 322.7 | 448.6 / 458.7 | 339.9 / 340.8 |
| vzq, V | 0.992 | 0.924 | 1.028 | 0.909 |
| a_err_mv (pbias of main's 2720b34, 03:40 UTC run) | -6.29 | -8.90 | -11.19 | -6.22 |

## pbias

![The drawn pbias](pbias_layout.png)

Drawn to pbias.sch of commit 96c321d (the fifth pass: the vbp generator with its common-gate hold
MCG and headroom limiter, power-down at code 0, the weaker start-up assist).

**Area:** 219.8 um x 428.4 um = 94,169 um2 (`make layout`, 06:55 UTC, with the vcm switch MVN, MVP, MVZ
added after failure 89; 218.4 um x 420.2 um = 91,778 um2 before it, 05:42 UTC; signoff's `pbias.area_um2`
below). The sum of the rows' own boxes is 50,577 um2; the channel (42 tracks) and the ragged right
edge take the rest. On main's schematic (2720b34) the cell was 213.5 um x 355.7 um = 75,943 um2.
Narrower, taller arrays (12 mirror rows, 8 core rows) came to 79,573 um2 on that schematic
(03:43 UTC): every row carries its own bars, so more rows cost more height than the width they
save.

**Matching arrays.** Two arrays are drawn mirrored: the upper half of the array is its lower
half in the opposite order, each row drawn right to left (`marray` in the script), so that every
device of the array has its centroid at the array's middle. Each device's fingers are spread
over the lower half's rows in pairs (the row least filled first), and in each row the devices
are interleaved pair by pair, each device's pairs at even shares of the row (`mix`). Every row
begins and ends with an idle finger on the common source (vdd or vss), so that every contact is
shared (idle, D D, S S, ..., idle); a device's odd finger sits at a row's end between an idle
finger on its drain and one on the source, which keeps a mirrored row as wide as its original.
- **The mirror on pa** (pfet_01v8, W = 1, L = 4 fingers): the core copies MP1, MP2, MP3, MP4 and
  the binary-weighted coded legs MPD0 (bit 0, 2 fingers) to MPD4 (32 fingers), 318 fingers in
  eight rows (pM0-pM3 and their mirrors, 183.7-188.5 um x 10.5-12.1 um). Each lower row holds 8
  fingers of MP1 and MP2, 14 of MP3, 2 of MP4, 2 of MPD3 and 4 of MPD4; MPD0's one finger lies in
  pM0, MPD1's pair in pM1, MPD2's pairs in pM2 and pM3.
- **The PTAT core's NMOS** (nfet_01v8, W = 11.5, L = 2 fingers): MN1 and MN2 (1 : 8, 32 and 256
  fingers) and MNV, in four rows (nK0, nK1 and their mirrors): 8 MN1 and 64 MN2 fingers a row,
  MNV's odd finger in nK0.
- **Residues** (`make layout`, `build/layout/pbias.log`, against the core copy MP1 and against
  MN1, in um, x then y): MP2, MP3, MP4, MPD3, MPD4 0.00, 0.00; MPD0 +1.82, -0.60; MPD1 and MPD2
  -0.61, +0.20; MN2 0.00, 0.00; MNV +1.86, -0.20. The x residue comes from the one row pair with
  an odd finger (4.8 um wider than the others), the y residue from rows one bar taller. At the
  0.5 mV per 100 um threshold gradient of design review R8 that is under 0.01 mV.

**Wells of their own.** MCG (body vx) and MLF (body dr) are PMOS whose bodies sit on their
sources: each is drawn in a PMOS row of its own whose n-tap ring is on that net (pX on vx, pD on
dr), between NMOS rows, so that no other n-well comes within 1.27 um.

**Other rows.** The cascodes in runs of one device each (pC1: MPC1, MPC2; pC2: MPC3, MP4C; pC3:
the legs' MPDC0-MPDC4, the replica MBC2 and MBC1, the bit switches MSW0-MSW4); the iref mirror
(MRI, MR2, MPF2, MPF interleaved between idle fingers) and the 2 um x 2 um PMOS (MPP, MPR, MB1P,
MB1PF, MAS interleaved) in pS1; the cascode replicas, the start-up pull-ups, MSE, MKU and the iref
switch's MTP in pS2; the power-down logic and clamps on the PMOS side (pS3: MZPA ... MZPCF, MEP,
the NOR's MG0-MG4, the code inverters' MIP0-MIP4); the NMOS rows nC (MN2C, MR), nS (MD1, MS2-MS4,
MXD, MKI, MKD), nQ (the vbq units MQ, MQ2, MQ3, MQR interleaved between idle fingers, MQ0; their
cascodes; MA; the vbnf units), nZ (the clamps MZNB ... MZNA, MZI, MTN, the NOR's MH0-MH4, MEN,
MIN0-MIN4, the vcm switch's MVN (lvt) and MVZ; its MVP in pS3) and the MOS capacitors on the eight bias lines (nCap, pCap). Fingers of L = 0.15 stand
in groups of their own (side by side their gate pads come closer than poly may). Two PMOS rows
stacked on one well net have their n-wells joined across the gap (`stack` in common.tcl).

**The schematic it matches.** `build/netlists/pbias_drawn.spice`: pbias.sch as xschem writes it
less its estimated wire loads Cw1-Cw8 (a drawn cell loses its wire loads; LVS refuses them as
ideal elements, and the extraction brings the real ones).

**DRC and LVS.** 0 errors in the kit's KLayout deck and in Magic's full rules, an LVS match
(`signoff run signoff/pbias.toml`, 2026-12-24 06:55-06:56 UTC, SIGNOFF PASS, with the vcm switch;
05:42-05:43 UTC before it, `pbias.area_um2` = 91,784; on the earlier schematic the 03:42 UTC run, also
SIGNOFF PASS).

**Row `pbias_code16_step`** (bench `benches/blocks/pbias_step.sp`): two extracted pbias cells,
one at code 16 (10000) and one at code 15 (01111), the carry through every bit; each vbq line
drives one unit copy (W = 4, L = 4) with its drain at vcm. Figure: (I16 - I15) / (I16 / 16), the
step in LSB of the code-16 current; limits 0.5 to 1.5 LSB, a DNL within +-0.5 LSB, so that the
cutoff rises with the code as the datasheet states.

| corner | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| step_lsb (extracted pbias of 96c321d, 05:43 UTC run; the same with the vcm switch, 06:55 UTC run) | 1.001 | 1.038 | 1.027 | 0.960 |
| I16 of one unit copy, uA | 5.38 | 3.65 | 5.96 | 4.32 |
| step_lsb (extracted pbias of main's 2720b34, 03:42 UTC run) | 1.011 | 1.049 | 1.033 | 0.980 |

The fault's catch is the same on the final schematic (faults check of the 05:43 UTC run).

**Fault `pbias_bit4_pair_on_bit3`** (`tests/faults/pbias_bit4_pair_on_bit3.patch`): in the lowest
row of the mirror array (and so in its mirror, the top row) a pair of bit 4's fingers is drawn as
a pair of bit 3's. LVS refuses it: "XMPD3 is pfet_01v8 W=16 L=4 in the schematic and W=20 L=4 in
the layout; XMPD4 ... W=32 ... W=28" (faults check of the 03:42 UTC run, main's schematic).

## Re-drawing the bias cells on a new schematic

1. Edit the device table at the top of `layout/qref.tcl` or `layout/pbias.tcl` (name, kind, W, L,
   nf, drain, gate, source, as the schematic's netlist gives them). A new device goes into one
   row's groups (`ROWSPEC`, `ROWSPEC2`; a device of the mirror on pa or of the core's NMOS into
   the device list of its `marray` call, which spreads it over the array). A PMOS whose body is
   not vdd gets a row of its own whose tap ring is on its body net, between NMOS rows (n-wells on
   two nets need 1.27 um apart).
2. `make netlists layout extract`: the log line `CELL: W x H um, area um2`, the centroid
   residues in `build/layout/pbias.log`, and the LVS match (`signoff extract`, in seconds).
3. `signoff run signoff/CELL.toml -j 2`, and the picture with `klayout -zz -r
   tools/layout_png.py -rd gds=build/layout/CELL.gds -rd cell=CELL -rd png=docs/CELL_layout.png
   -rd width=500`.

## The bias cells in the filter

`signoff/pawl_ladder.toml` lists cdta, pbias and qref as cells with their layouts, parasitics
"c" and their extractions (`[library] cells` is empty), so every row runs on the three extracted
cells. Checks on them (`signoff sim signoff/pawl_ladder.toml BENCH --corner C --samples 0`):
- final pbias (96c321d), 05:44-05:49 UTC, tt: ac f3db 5.116 MHz, DC gain -0.146 dB, 20 MHz
  attenuation 45.25 dB, peak 0.147 dB, shape 0.705 dB, floor -56.49 dB, every ac row met; pdown
  idd_off 0.102 uA (0.351 uA at 85 C), vcm_off 0.0067 uA; wake 3 us. The schematic pbias gave
  idd_off 0.0004-0.016 uA at the four corners (pdown on the schematic cells, 04:16 UTC): the drawn cell's
  junctions leak more. At ff_cold (05:50 UTC): idd_off 0.030 uA, and 1.412 uA at ff, 1.98 V, 85 C
  (limit 2 uA; 0.41 uA with the schematic cdta, pbias and qref). With pbias and qref from the
  schematic and the extracted cdta it is 1.406 uA (05:50 UTC, the configuration with pbias and qref
  as [library] cells): the extra 1 uA comes from the extracted cdta (its drawn junctions and idle
  fingers), 0.006 uA from the drawn bias cells; the margin at that corner is 0.6 uA.
- main's pbias (2720b34), 03:43 UTC, tt: ac f3db 5.164 MHz with the three extracted cells, 5.166
  MHz with pbias and qref from the schematic (same time): the bias cells' extraction moves the
  cutoff by 0.03 %. Then startup ss_cold 4.53 us, power ss_cold 4.89 mW, trim ss_hot code 20 at
  1.363 % (03:45-03:52 UTC), and the whole `signoff run signoff/pawl_ladder.toml -j 2` (04:27-05:26
  UTC): SIGNOFF OPEN, every row met but the two on signoff/pending (dc_gain_mismatch -0.604 dB at
  tt sample 2, dynamic_range 48.53 dB at ss_hot), both faults caught.

The placement rule above (pbias and qref at the middle of the row of CDTAs, bias lines alongside)
stands.
