"""NAGEL trim netlist"""

# Types out spice/nagel_trim.spice, the fine string and its switch tree.
# Run: python3 scripts/trim_netlist.py > spice/nagel_trim.spice

lines = []
out = lines.append
out("* NAGEL output trim")
out("* Written by scripts/trim_netlist.py, which holds the sizing reasons")
out("")
out(".subckt nagel_trim VIN VSS VREF TOP BOT FB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4")
out("")
out("* fine string, 64 equal segments from TOP to BOT, 416 Ohm each")
out("* 2.85 um wide, since a 0.69 um head alone is 409 Ohm. Taps K0 (TOP) to K31 are")
out("* codes 0 to 31. The 33 segments below K31 set code 16 at 48 of 64 segments")
out("* above R2, so 1 + R1/R2 stays 4/3 there whatever the segment's value.")
nodes = ["TOP"] + [f"K{k}" for k in range(1, 32)] + [f"Y{k}" for k in range(1, 33)] + ["BOT"]
for index in range(64):
    out(f"XS{index + 1} {nodes[index]} {nodes[index + 1]} VSS sky130_fd_pr__res_high_po w=2.85 l=2.4")
out("")
out("* input inverters on VIN, BIT the true level and BITB its complement")
for bit in range(5):
    out(f"XIP{bit} T{bit}B TRIM{bit} VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58")
    out(f"XIN{bit} T{bit}B TRIM{bit} VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58")
    out(f"XBP{bit} T{bit} T{bit}B VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58")
    out(f"XBN{bit} T{bit} T{bit}B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58")
out("")
out("* switch tree, one level a bit, TRIM0 at the taps")
out("* pfet_01v8_lvt with the n-well on TOP. The taps sit near 0.9 V, where an")
out("* NMOS has 0.6 V of drive at slow_cold and a pfet_01v8 on VIN is off. W 4 um")
out("* gives about 4 kOhm a switch there. Widths of 1, 2, 8 and 16 um each deepened")
out("* the dip after a release with Cf on TOP, so 4 um stayed when Cf moved to FB.")
level = ["TOP"] + [f"K{k}" for k in range(1, 32)]
for bit in range(5):
    count = len(level) // 2
    upper = [f"L{bit}_{j}" for j in range(count)] if bit < 4 else ["FB"]
    out(f"* level {bit}")
    for j in range(count):
        out(f"XW{bit}_{2 * j} {level[2 * j]} T{bit} {upper[j]} TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58")
        out(f"XW{bit}_{2 * j + 1} {level[2 * j + 1]} T{bit}B {upper[j]} TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58")
    level = upper
out("")
out("* feedback clamp, FB to TOP while VOUT is low")
out("* Below about 0.5 V of VOUT the tree's wells sit too low for any switch to")
out("* conduct, and Cf dragged FB to -0.2 V in a short, where it floated. On the")
out("* short's release FB lagged VOUT and VOUT overshot to 1.34 V. In regulation FB")
out("* sits at VREF, so the clamp has no drive and leaks picoamperes.")
out("XFC FB VREF TOP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42")
out("")
out(".ends nagel_trim")
print("\n".join(lines))
