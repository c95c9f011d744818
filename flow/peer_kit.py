# klayout -zz script (KLAYOUT_PATH=$IHP/libs.tech/klayout): the kit's SG13_dev nmos/pmos PCells for
# the peer cases, flattened into cells KIT_<pol>_w<nm>_l<nm>_ng<n> (Activ origin at 0,0 like ours).
# flow/peer_check.py adds the same tie column to both sides.  -rd cases=<cases.txt> -rd out=<kit.gds>
import pya

cases_file = globals()["cases"]
out = globals()["out"]
ly = pya.Layout()
ly.dbu = 0.001


def um(nm):
    return f"{int(nm) / 1000:g}u"


for line in open(cases_file):
    f = line.split()
    if not f:
        continue
    ours, pol, w, l, ng = f[0], f[1], int(f[2]), int(f[3]), int(f[4])
    cell = ly.create_cell(ours.replace("OURS_", "KIT_"))
    dev = ly.create_cell(pol, "SG13_dev", {"w": um(w), "l": um(l), "ng": str(ng)})
    cell.insert(pya.CellInstArray(dev.cell_index(), pya.Trans()))
    cell.flatten(True)
ly.write(out)
print("wrote", out)
