# ---------------------------------------------------------------------------
# gibfold_core.py: draws four folders and the current-division array
# ---------------------------------------------------------------------------

from sheet import Sheet

FOLDERS = 4
UNITS = 16

sheet = Sheet()

# Ports
ports = [("io", "VSS"), ("i", "VTAIL"), ("i", "VCAS")]
ports += [("i", f"IN{q}{side}") for q in range(16) for side in "PN"]
ports += [("i", "INHIP"), ("i", "INHIN"), ("i", "INLOP"), ("i", "INLON")]
ports += [("o", f"OUT{k}{side}") for k in range(16) for side in "PN"]
for row, (kind, net) in enumerate(ports):
    sheet.port(-800, row * 40, kind, net)

# Folders
# Pair p of folder f sits at transition 2 + 4f + 16p and is driven by preamp q = 4p + f.
# Even pairs steer the OUTP-driven device into FP, odd pairs into FN.
pair_note = "W.L = 6.3 um2, overdrive 0.24 V: 5.5 LSB range at 120 uA with gain 3.75"
tail_note = "120 uA at overdrive 0.2 V, W.L = 47 um2 for 0.5 % current match"
for folder in range(FOLDERS):
    x = folder * 1400
    sheet.text(x, -260, f"folder {folder}", 0.4)
    for p in range(5):
        if p < 4:
            q = 4 * p + folder
            gate_a, gate_b, even = f"IN{q}P", f"IN{q}N", p % 2 == 0
        elif folder == 0:
            gate_a, gate_b, even = "INHIP", "INHIN", True
        elif folder == 3:
            gate_a, gate_b, even = "INLOP", "INLON", False
        else:
            gate_a, gate_b, even = "VSS", "VCAS", True
        drain_a, drain_b = (f"FP{folder}", f"FN{folder}") if even else (f"FN{folder}", f"FP{folder}")
        tail = f"TF{folder}_{p}"
        y = p * 300
        first = folder == 0 and p == 0
        sheet.mos(x, y, "nfet_01v8", f"MA{folder}_{p}", drain_a, gate_a, tail, "VSS", 9, 0.7, note=pair_note if first else None)
        sheet.mos(x + 300, y, "nfet_01v8", f"MB{folder}_{p}", drain_b, gate_b, tail, "VSS", 9, 0.7)
        sheet.mos(x + 300, y + 130, "nfet_01v8", f"MT{folder}_{p}", tail, "VTAIL", "VSS", "VSS", 36, 1.3,
                  note=tail_note if first else None)
    if folder in (1, 2):
        sheet.text(x, 1500, "balancing pair held switched into FN", 0.2)
    elif folder == 0:
        sheet.text(x, 1500, "balancing pair at transition 66 (ladder end pair)", 0.2)
    else:
        sheet.text(x, 1500, "balancing pair at transition -2 (ladder end pair)", 0.2)

# Division array
# Folded signal k = 4f + i takes 4 - i units of folder f and i units of folder f + 1.
# Folder 3 interpolates into folder 0 with its outputs crossed.
unit_note = "L = 4 um: division mismatch 0.45 % at 18.75 uA, sigma(I)/I = A_VT sqrt(2 uCox) / (L sqrt(I))"
for folder in range(FOLDERS):
    for side in "PN":
        other = "N" if side == "P" else "P"
        drains = []
        for i in range(4):
            drains += [f"OUT{4 * folder + i}{side}"] * (4 - i)
        for i in range(1, 4):
            if folder > 0:
                drains += [f"OUT{4 * (folder - 1) + i}{side}"] * i
            else:
                drains += [f"OUT{12 + i}{other}"] * i
        assert len(drains) == UNITS
        x, y = folder * 1400 + (0 if side == "P" else 600), 1800
        sheet.mos(x, y, "nfet_01v8", f"MD{folder}{side}[{UNITS - 1}:0]", ",".join(drains), "VCAS",
                  f"F{side}{folder}", "VSS", 10, 4, note=unit_note if folder == 0 and side == "P" else None)

# Wire loads
# Estimates until the core is drawn: 50 fF on each folder node, 100 fF on each route to a comparator.
for folder in range(FOLDERS):
    for side in "PN":
        sheet.cap(folder * 1400 + (0 if side == "P" else 600), 2100, f"CWF{side}{folder}", f"F{side}{folder}", "VSS", "50f",
                  note="wire load estimate" if folder == 0 and side == "P" else None)
for k in range(16):
    for side in "PN":
        sheet.cap(k * 300 + (0 if side == "P" else 150), 2400, f"CWO{side}{k}", f"OUT{k}{side}", "VSS", "100f",
                  note="wire load estimate" if k == 0 and side == "P" else None)

sheet.write("gibfold_core", __file__)
