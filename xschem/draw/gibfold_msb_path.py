# ---------------------------------------------------------------------------
# gibfold_msb_path.py: draws the coarse path's replica folder node
# ---------------------------------------------------------------------------

from sheet import Sheet

UNITS = 16

sheet = Sheet()

# Ports
for row, (kind, net) in enumerate([("io", "VDD"), ("io", "VSS"), ("i", "INP"), ("i", "INN"), ("o", "OUTP"),
                                   ("o", "OUTN"), ("i", "VTAIL"), ("i", "VCAS")]):
    sheet.port(-600, row * 40, kind, net)

# Active pair
sheet.mos(0, 0, "nfet_01v8", "MA", "FP", "INP", "TA", "VSS", 9, 0.7, note="same pair as the folders")
sheet.mos(300, 0, "nfet_01v8", "MB", "FN", "INN", "TA", "VSS", 9, 0.7)
sheet.mos(300, 130, "nfet_01v8", "MT", "TA", "VTAIL", "VSS", "VSS", 36, 1.3, note="folder tail")

# Held pairs
# Two on each node, so each node carries a folder's 300 uA and keeps the fine path's time constant.
for index, node in enumerate(["FP", "FP", "FN", "FN"]):
    x = 700 + index * 400
    sheet.mos(x, 0, "nfet_01v8", f"MH{index}", node, "VCAS", f"TH{index}", "VSS", 9, 0.7,
              note="held on, replaces a folder pair" if index == 0 else None)
    sheet.mos(x + 200, 0, "nfet_01v8", f"MO{index}", "FP" if node == "FN" else "FN", "VSS", f"TH{index}", "VSS", 9, 0.7)
    sheet.mos(x + 200, 130, "nfet_01v8", f"MS{index}", f"TH{index}", "VTAIL", "VSS", "VSS", 36, 1.3)

# Division node
# Four units feed the comparator, as an i = 0 folded signal does; the rest are dummies to VDD.
for index, side in enumerate("PN"):
    drains = ",".join([f"OUT{side}"] * 4 + ["VDD"] * (UNITS - 4))
    sheet.mos(index * 400, 400, "nfet_01v8", f"MD{side}[{UNITS - 1}:0]", drains, "VCAS", f"F{side}", "VSS", 10, 4,
              note="division units as in the core" if index == 0 else None)

# Wire loads
sheet.cap(0, 700, "CWFP", "FP", "VSS", "50f", note="wire load estimate")
sheet.cap(200, 700, "CWFN", "FN", "VSS", "50f")
sheet.cap(400, 700, "CWOP", "OUTP", "VSS", "100f")
sheet.cap(600, 700, "CWON", "OUTN", "VSS", "100f")

sheet.write("gibfold_msb_path", __file__)
