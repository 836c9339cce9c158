# Writes xschem/gyra_drv.sch from the device table below.
from table import Schematic

# name, type, W, L, nf, D, G, S, B, reason
devices = [
 ("MCKN1","n",0.84,0.15,1,"CKB","CLK","VSSD","VSSD","clock input, fixed small load on CLK"),
 ("MCKP1","p",1.68,0.15,1,"CKB","CLK","VDDD","VDDD","clock input, fixed small load on CLK"),
 ("MCKN2","n",1,0.15,1,"CK","CKB","VSSD","VSSD","drives both pass gates"),
 ("MCKP2","p",2,0.15,1,"CK","CKB","VDDD","VDDD","drives both pass gates"),
 ("MDN1","n",0.65,0.15,1,"DB","DIN","VSSD","VSSD","data input, small load on the decoder"),
 ("MDP1","p",1.3,0.15,1,"DB","DIN","VDDD","VDDD","data input, small load on the decoder"),
 ("MDN2","n",1,0.15,1,"D","DB","VSSD","VSSD","true data, low source impedance for the latch"),
 ("MDP2","p",2,0.15,1,"D","DB","VDDD","VDDD","true data, low source impedance for the latch"),
 ("MDN3","n",1,0.15,1,"DBB","D","VSSD","VSSD","complement data, matched to the true side"),
 ("MDP3","p",2,0.15,1,"DBB","D","VDDD","VDDD","complement data, matched to the true side"),
 ("MDN4","n",1,0.15,1,"DUM","DBB","VSSD","VSSD","dummy, same load on both data nodes"),
 ("MDP4","p",2,0.15,1,"DUM","DBB","VDDD","VDDD","dummy, same load on both data nodes"),
 ("MPQ","p",2,0.15,1,"Q","CK","D","VDDD","pass gate, pulls the rising latch node fast"),
 ("MPQB","p",2,0.15,1,"QB","CK","DBB","VDDD","pass gate, pulls the rising latch node fast"),
 ("MLN1","n",0.42,0.15,1,"Q","QB","VSSD","VSSD","keeper, weak so the pass gate overrides it"),
 ("MLP1","p",0.42,0.15,1,"Q","QB","VDDD","VDDD","keeper, weak so the pass gate overrides it"),
 ("MLN2","n",0.42,0.15,1,"QB","Q","VSSD","VSSD","keeper, weak so the pass gate overrides it"),
 ("MLP2","p",0.42,0.15,1,"QB","Q","VDDD","VDDD","keeper, weak so the pass gate overrides it"),
 ("MAN1","n",1,0.15,1,"A","Q","VSSD","VSSD","fast fall of A starts the make"),
 ("MAN2","n",0.42,0.15,1,"A","B","VSSD","VSSD","cross-coupled hold of A"),
 ("MAP1","p",1,0.15,1,"AM","Q","VDDD","VDDD","weak series pull-up, sets how late the break follows the make"),
 ("MAP2","p",1,0.15,1,"A","B","AM","VDDD","cross-coupled gate lowers the crossing of A and B"),
 ("MBN1","n",1,0.15,1,"B","QB","VSSD","VSSD","fast fall of B starts the make"),
 ("MBN2","n",0.42,0.15,1,"B","A","VSSD","VSSD","cross-coupled hold of B"),
 ("MBP1","p",1,0.15,1,"BM","QB","VDDD","VDDD","weak series pull-up, sets how late the break follows the make"),
 ("MBP2","p",1,0.15,1,"B","A","BM","VDDD","cross-coupled gate lowers the crossing of A and B"),
 ("MON1","n",1.2,0.15,1,"SP","A","VSSD","VSSD","soft break edge keeps the X dip small"),
 ("MOP1","p",4,0.15,2,"SP","A","VDDD","VDDD","switch gate rise within 150 ps"),
 ("MON2","n",1.2,0.15,1,"SN","B","VSSD","VSSD","soft break edge keeps the X dip small"),
 ("MOP2","p",4,0.15,2,"SN","B","VDDD","VDDD","switch gate rise within 150 ps"),
]

schematic = Schematic("gyra_drv.py")
for name, kind, w, l, nf, drain, gate, source, body, reason in devices:
    model = "nfet_01v8" if kind == "n" else "pfet_01v8"
    schematic.device(name, model, w, l, drain, gate, source, body, reason, nf=nf)
schematic.ports([("ipin", "DIN"), ("ipin", "CLK"), ("opin", "SP"), ("opin", "SN"), ("iopin", "VDDD"), ("iopin", "VSSD")])
schematic.write("gyra_drv")
