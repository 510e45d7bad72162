# plant.py -- a planted fault in a copy of a block GDS, everything else untouched
# (klayout -b -r plant.py -rd gds=IN -rd top=TOP -rd out=OUT -rd kind=K [-rd box=...]).
#   met1   a 0.1 x 0.1 um met1 (68/20) square at (1, 1) um: below width and area
#   short  met4 (71/20) from a VPWR stripe to a VPWR_L stripe; box = "x0 y0 x1 y1 ax0 ax1"
#          in DEF units (1000/um): a bar over the VPWR stripe (ax0..ax1) from y0 to
#          y1, and a 1.6 um bar ending at y1 across x0..x1
import klayout.db as db
ly = db.Layout()
ly.read(gds)
c = ly.cell(top)
if c is None:
    raise SystemExit("plant.py: no cell %s" % top)
um = lambda v: int(round(float(v) / 1000.0 / ly.dbu))
if kind == "met1":
    c.shapes(ly.layer(68, 20)).insert(db.Box(int(1 / ly.dbu), int(1 / ly.dbu), int(1.1 / ly.dbu), int(1.1 / ly.dbu)))
elif kind == "short":
    x0, y0, x1, y1, ax0, ax1 = box.split()
    l = ly.layer(71, 20)
    c.shapes(l).insert(db.Box(um(ax0), um(y0), um(ax1), um(y1)))
    c.shapes(l).insert(db.Box(um(x0), um(y1) - int(1.6 / ly.dbu), um(x1), um(y1)))
else:
    raise SystemExit("plant.py: unknown kind %s" % kind)
ly.write(out)
print("PLANTED", kind)
