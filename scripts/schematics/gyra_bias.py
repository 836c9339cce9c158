# Writes xschem/gyra_bias.sch from the device table below.
from table import Schematic

# name, model, W, L, mult, D, G, S, B, comment
devices = [
    ("MIN",  "nfet_01v8", 2, 4, 16, "NIN", "IREF", "VSSA", "VSSA", "reference, 16 composite fingers of 6.25 uA, long L for matching"),
    ("MINC", "nfet_01v8", 16, 2, 16, "IREF", "IREF", "NIN", "VSSA", "upper half of the self-cascode, wide so that the lower device keeps 0.2 V"),
    ("MLO",  "nfet_01v8", 2, 4, 5, "NLO", "IREF", "VSSA", "VSSA", "always-on leg, 5/16 of IREF"),
    ("MLOC", "nfet_01v8", 16, 2, 5, "VBP", "IREF", "NLO", "VSSA", "self-cascode of the always-on leg"),
    ("MHI",  "nfet_01v8", 2, 4, 15, "NHI", "IREF", "VSSA", "VSSA", "range leg, three times the always-on leg"),
    ("MHIC", "nfet_01v8", 16, 2, 15, "NHS", "IREF", "NHI", "VSSA", "self-cascode of the range leg"),
    ("MSW",  "nfet_01v8", 8, 0.15, 1, "VBP", "RNG", "NHS", "VSSA", "range switch above the self-cascode, so its drop sets no current"),
    ("MCP",  "nfet_01v8", 2, 4, 2, "NCP", "IREF", "VSSA", "VSSA", "12.5 uA for the PMOS cascode bias"),
    ("MCPC", "nfet_01v8", 16, 2, 2, "VCP", "IREF", "NCP", "VSSA", "self-cascode of the bias leg"),
    ("MPB",  "pfet_01v8_lvt", 4, 2, 1, "VCP", "VCP", "VDDA", "VDDA", "weak diode, about 0.35 V of source-drain for MPD and MPO"),
    ("MPD",  "pfet_01v8_lvt", 32, 2, 4, "PDM", "VBP", "VDDA", "VDDA", "mirror input, low-VT because the plain pfet needs 1.25 V of gate"),
    ("MPDC", "pfet_01v8_lvt", 32, 1, 4, "VBP", "VCP", "PDM", "VDDA", "low-voltage cascode of the input"),
    ("MPO",  "pfet_01v8_lvt", 32.02, 2, 8, "POM", "VBP", "VDDA", "VDDA", "IREP source, twice MPD, W trimmed at tt to the 640/255 ratio"),
    ("MPOC", "pfet_01v8_lvt", 32.02, 1, 8, "IREP", "VCP", "POM", "VDDA", "IREP cascode, matched to MPDC"),
    ("MPV",  "pfet_01v8_lvt", 32, 2, 1, "VBC", "VBP", "VDDA", "VDDA", "replica leg, 2 I_LSB, uncascoded for headroom below VBC"),
    ("MPK",  "pfet_01v8_lvt", 1.5, 2, 1, "VBC", "VCP", "VDDA", "VDDA", "fixed 5 uA top-up, lifts the 1 mA margin"),
    ("MRC",  "nfet_01v8", 0.5, 0.3, 1, "VBC", "VBC", "CSR", "VSSA", "cascode replica (cell finger W=1.5 L=0.3) at about 7 times the cell's current density"),
    ("MRU",  "nfet_01v8", 7, 4, 4, "CSR", "IREP", "VSSA", "VSSA", "four unit replicas (unit W=7 L=4) at about 2.3 I_LSB, held in triode"),
]

schematic = Schematic("gyra_bias.py")
for name, model, w, l, mult, drain, gate, source, body, reason in devices:
    schematic.device(name, model, w, l, drain, gate, source, body, reason, mult=mult)
schematic.mim("C1", 30, 30, 8, "VBC", "VSSA", "VBC decoupling, 14.6 pF keeps the cascode-gate kick under 1 mV")
schematic.ports([("ipin", "IREF"), ("ipin", "RNG"), ("opin", "IREP"), ("opin", "VBC"), ("iopin", "VDDA"), ("iopin", "VSSA")])
schematic.write("gyra_bias")
