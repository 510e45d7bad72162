# Writing a topology

A topology is one file `gen/<topology>.tcl` with three procedures in namespace `yafl`,
in the style of the PDK's device generators (`$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tcl`):

- `yafl::<t>_defaults` returns a dict of parameters, including `drive`.
- `yafl::<t>_check {p}` returns the parameters, or stops with a clear `error` (unknown
  drive, W out of range...).
- `yafl::<t>_draw {name p}` draws the cell.

A cell is a folder `cells/<cell>/` holding:

- the generator call `<cell>.tcl`:
  `yafl::build <cell> yafl::<t> {drive 2} $yafl_out`
- the hand CDL `<cell>.cdl`: X-instances with full `sky130_fd_pr__` names, ports in any
  order;
- the Verilog model `<cell>.v`;
- the LEF, which `make` writes.

Put the folder in `cells/` only when the cell is clean. Every cell in `cells/` joins the
shared abutment array and every check.

## The template (gen/yafl.tcl: numbers in the `rules` dict, never in draw code)

- Row 2.72 um; width `nsites * 0.46`. `template_begin NAME NSITES` starts the drawing
  and `flatten_as NAME__draw NAME` merges the gencells. `template_finish NAME` adds the
  rails (met1 0.48 and li 0.17, one mcon per site), the nwell from 1.305, the pwell
  marker, and the properties: FIXED_BBOX, LEF class/site/symmetry, and full-width
  implant strips. The profile `lv` (0.5 V cells) gives nsdm, psdm, lvtn and an hvtp strip
  straddling the VPWR line plus corner squares. The profile `hd` (1.8 V cells) gives hvtp
  from 1.25 up, as the kit does, and no lvtn. A dict gives a mix.
  `power_ports` labels VGND/VPWR/VNB/VPB.
- Device rows: nfet diffusion bottom at `ndiff_y0` (0.28, up to 0.89 top); pfet diffusion
  top at `pdiff_y1` (2.35). `fet NAME TYPE W L X` places a gencell with its gate centred
  at X. It records the gate edges `gx0 gx1`, diffusion `dx0 dx1 dy0 dy1` and the contact
  centres `cl cr` (`dev NAME key`).
- `chain X0 {name type w l ...}` places devices sharing diffusion: each next left
  contact lies on the previous right contact, pitch `L/2 + 0.29 + L/2`. `after DEV L`
  gives the gate x of the next chain, one diffusion spacing away. `diff_bridge D1 D2`
  joins two same-net contacts with diffusion.
- Gate pads live in two rows between the devices: `pad_lo` (licon centre 1.13) and
  `pad_hi` (1.61). The upper row needs the pfet above it to be 0.42 wide (pdiff bottom
  at or above 1.93, licon.9). `pad X ROW MCON POLYSTYLE LISTYLE`: style `h` puts the
  0.08 enclosure along x (pad 0.33 wide), `v` along y (0.27 wide, for tight spots).
- Poly: `link N P` runs a straight stripe from an nfet gate to the pfet gate above it.
  `gate_stripe`, `poly_bar X1 X2 ROW` and `band_h` build bars in a pad row.
  Poly-to-poly is 0.21.
- li: `li_v X Y1 Y2`, `li_h Y X1 X2`, `li_rect`, and `to_rail DEV X` (contact to the
  VGND or VPWR rail). li-to-li is 0.17; keep straps 0.17 from pads.
- met1 rows: `m1_rn` 0.495 (over nfet contacts), `m1_rl` 1.13 and `m1_ru` 1.61 (over the
  pad rows), `m1_rp` 2.14 (over pfet contacts). `via X Y` places an mcon with its landing,
  `m1h ROW X1 X2` and `m1v X ROW1 ROW2` draw wires. A landing is 0.29 x 0.23, so
  neighbouring rows clear each other only where they are not both landing.
- Pins: `pin NAME X1 Y1 X2 Y2 IDX DIR` on li must cover an li track point
  (x = 0.23 + 0.46k, y = 0.17 + 0.34k). `node_label NAME X Y` marks an internal net;
  put it where only li lies, because Magic picks one layer at a point.

## Magic quirks met here (8.3.629)

- Inside a namespace call `magic::box`, `magic::paint`, `magic::label`; `::box` fails
  without a message.
- `property KEY a b c d`: pass the values as separate arguments. `LEFsymmetry` takes
  one string.
- Gencell pfets bring their own nwell around the end caps; `template_finish` trims
  everything below 1.305.
- Every batch script runs `locking disable`: parallel runs read the same cells.
- lvt nfets in SKY130 are weakest at L=0.15 and spread widely over corners there.
  Size ratioed pairs by L, not only by W.
