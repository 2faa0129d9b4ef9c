# The drawn CDTA

`layout/cdta.tcl` draws the CDTA (`cdu` and four x ports, each a `quad` and an
`xmirror`) in Magic on SKY130. It places the kit's device generators (one finger a
cell), its own finger orders, and its own wires. `make layout` runs it and writes
`build/layout/cdta.gds` and `.mag`. `signoff/cdta.toml` judges the cell alone: DRC,
LVS, extraction and one row at every locked corner.

![The drawn CDTA](cdta_layout.png)

`tools/layout_png.py` draws the picture from `build/layout/cdta.gds` (KLayout, batch mode).
The channel of metal3 trunks is on the left. From the bottom up come the four x ports,
each four rows: the xmirror's PMOS, then a tail row, then the quad's pockets in deep
n-well, then the second tail row. The cdu's five rows are at the top, with the two MIMs
of its compensation on their right.

## Wells of the quad (design review R7)

Each quad's lvt devices have their bodies on their source nodes, a (M1, M3) and b
(M2, M4). So each node needs its own p-well, isolated in deep n-well. The two ways out
were:

- Isolated p-wells, placed a b b a at the pocket level. This keeps the circuit as
  designed.
- Bodies at vss, with the quad re-centred. The body effect would then move each source
  node's threshold with the signal. That is a change to the circuit (n, vzq and the z
  window at ss_cold all rest on body = source), so it was the fallback only if pockets
  proved impossible.

**Choice: isolated p-wells, a b b a at the pocket level.** Each node's fingers are split
over two half pockets. The row holds four half pockets, a' b' b'' a'', in one deep n-well.
An n-well frame surrounds them, and n-well strips separate them. The frame has its own
n-tap, tied to vdd. Each half pocket has a p-tap ring tied to its own node. The small
device sits at the inner end of each half pocket, with an idle finger at each end. The
tails lie outside the deep n-well, in two rows in p-substrate (body vss), in a b b a pairs
mirrored between the rows. Pockets are possible, and they cost area, not circuit: the
pocket row of one quad is 120.5 um x 15.3 um.

DRC runs of the pocket row alone (`build/layout/xQ.gds`, written by the same script), on
2026-12-23 at 08:40 UTC:
- Magic with the full rule set (`drc style drc(full)`): 0 errors.
- The kit's KLayout deck (`sky130A_mr.drc` with feol, beol and offgrid, one thread):
  0 items.

The whole cell passes both in the signoff run below.

Centroids of the quad's devices, as the script prints them, measured from the middle of
the pocket row (second-pass cells, 08:40 UTC): M1 +0.51 um, M2 +1.69 um, M3 -2.40 um, M4 +0.20 um.
On the third-pass cells (4 and 42 fingers) every device splits evenly and the script prints
0.00 um for all four (`make layout`, 12:15 UTC). Before, the 21 fingers of each
wide device split 11 and 10 between their two half pockets, and this split leaves that
residue. Both tail rows together are exactly common-centroid: MTA and MTB sit at 46.48 um
and 48.19 um in one row and the other way round in the other. At the 0.5 mV per 100 um
threshold gradient of design review R8, 2.6 um between M3 and M4 is about 0.013 mV.

## Placement rule for the four instances (design review R8)

The filter's DC gain is a ratio of x ports in different CDTAs. No centroid inside one cell
covers a gradient between instances, so the four CDTAs of the filter must be placed as
follows:
- in one row, in the same orientation (not mirrored);
- with the bias lines (vbq, vbp, vbpc, vbnc, vzq) running alongside the row, not fanned
  out from one side.

## Figures

Signoff run of `signoff/cdta.toml` on 2026-12-23 at 08:41 UTC (extracted, parasitics "c"):
SIGNOFF PASS.
- **Area:** 142.5 um x 330.4 um = 47,100 um2, or 0.0471 mm2 against the 0.05 mm2 budget, on the
  cells of the second pass. On the third-pass cells (quad wide device 42 fingers) the pocket row
  grows to 204 um and the cell to 226.0 um x 308.5 um = 69,717 um2 (0.070 mm2, `make layout`,
  2026-12-23 12:15 UTC): **over the 0.05 mm2 budget**. A split of the pocket row into two rows
  (a b over b a) came to 55,497 um2 but did not match in LVS in the time there was; it is open.
- **DRC:** 0 errors in the kit's KLayout deck and in Magic's full rules.
- **LVS:** a match by netgen against `build/netlists/cdta.spice`. That netlist is made by
  `make netlists` from the three leaf netlists and `spice/cdta.spice`, and is free of wire
  loads.
- **Extracted wiring capacitance:** 5.93 pF in all. On the signal nets: z 269 fF, vzq
  222 fF, x1 146 fF, x2 149 fF, p 48 fF, n 58 fF. The schematics had estimated 20 fF on z
  and vzq, and 30 fF on x.

Row `cdta_dc_gain` (bench `cdta_dc`): the DC current gain x2/p of the extracted cell as a
lossy integrator. x1 is fed back to n, z sits on a 4 pF MIM, and p is driven through
20 kOhm || 0.5 pF. Bias comes from the project's pbias (nominal code 10000) and qref. The
limit is +-0.15 dB, the filter's budget for the systematic DC gain.

| corner | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| gain_dc_db (extracted) | -0.0225 | -0.0477 | -0.0386 | -0.0191 |

The schematic gives -0.0224 dB at tt (`signoff sim signoff/cdta.toml cdta_dc --corner tt
--schematic`, 2026-12-23 08:37 UTC).

Fault `m3_finger_in_pocket_b` (`tests/faults/m3_finger_in_pocket_b.patch`): one finger of
each quad's M3 is drawn in node b's half pocket, so its body is b. LVS refuses the layout
(four more lvt devices than the schematic, and the M3 finger's drain on each x port), and
the faults check counts the fault as caught.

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
    whose spans do not meet share a track: 27 tracks at a 0.8 um pitch.
  - The MIMs (`sky130::sky130_fd_pr__cap_mim_m3_1_draw`) reach their trunks on metal4.
  - Every port is labelled on its trunk's top end, on metal3, and made a port in the order
    of `spice/cdta.spice`.
- **x ports.** The four x ports are the same four row cells, placed four times. At each
  place, the local nets are mapped to the cdta nets: db and x go to x1, x2, xo1 or xo2;
  vbq and vbp go to vbqo and vbpo for the output pair.

## Re-running on new sizes

1. Edit the device table at the top of `layout/cdta.tcl`: W (total), L and nf, as in the
   new schematics. Nothing else in the script holds a size. The quad's half pockets take
   ceil(nf/2) and floor(nf/2) fingers, and the tails take nf/2 per row. Rows, trunks and
   the channel follow the measured boxes.
2. Run `make netlists layout`. The log line `cdta: W x H um, area um2` gives the area, and
   the `centroids` lines in `build/layout/cdta.log` give the matching residue.
3. Run `signoff extract signoff/cdta.toml cdta` for the LVS match alone (seconds). Then
   run `signoff run signoff/cdta.toml -j 2` for DRC, LVS, the row at the four corners and
   the fault (about a minute).
4. Run `klayout -zz -r tools/layout_png.py -rd gds=build/layout/cdta.gds -rd
   png=docs/cdta_layout.png -rd width=600` for the picture.

If a new device or net is added:
- Add the device to the table, and its name to the group of the row it belongs in
  (`XROWS` or `CROWS`).
- A new port of the cdta (for example a separate reference for the output pair) goes in
  `PORTS`, in the order of `spice/cdta.spice`. If it replaces a shared net in the output
  pair only, map it in `xmap` for x ports 3 and 4, as vbqo and vbpo are.

## In the filter

`signoff/pawl_ladder.toml` lists the drawn cdta with its layout and parasitics "c"; its
children are no longer listed, and the decks no longer include `spice/cdta.spice`. The
netlist that both configurations simulate (`extracted`) is Magic's extraction with each
device's parallel fingers joined into one multi-finger device (`make extract`,
tools/merge_fingers.py; docs/failures.md, item 36): one transistor a finger made the filter's
transients 10 to 25 times slower. signoff's pex check finds that netlist matches the
schematic. The quad bench keeps the schematic x port (it includes the leaf netlists).

## Threshold gradient across the four instances (design review R8)

Run: `make gradient PITCH=150` (tools/gradient_run.py), ac at tt on the extracted cdta with
every transistor of instance k shifted by 0.5 mV per 100 um times its position. The DC gain moves by at most 0.002 dB
in every placement tried; the cutoff moves with the distance between the CDTAs and the bias
(pbias and qref, whose replica sets vzq and the tails): -1.0 % with the row at a 150 um pitch
and the bias at one end, -4.2 % at a 600 um pitch, -0.01 % with the bias in the middle of the
row (2026-12-23 09:40 UTC, cells of the second pass). Placement rule: the four CDTAs in one
row, ladder order, same orientation, at the cell's own pitch, with pbias and qref at the
middle of the row and the bias lines run alongside.
