#!/usr/bin/env python3
# =============================================================================
# mim_check.py               switch array extracted with MIM shielding
# =============================================================================

import argparse
import os
import re
import subprocess
import sys

KIT_MAGIC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "magic")
CAPACITORS = [("VPP 1", "PT1", "PB1"), ("VPP 2", "PT2", "PB2"),
              ("VBB 1", "NT1", "NB1"), ("VBB 2", "NT2", "NB2")]
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# Same commands as the sign-off extraction: flat, capacitance only, no
# threshold, so the two netlists differ only by the technology file.
EXTRACT_TCL = """\
crashbackups stop
if {{[catch {{
drc off
gds read "{gds}"
load "{cell}"
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o "{spice}"
}} problem]}} {{ puts "Error: $problem"; exit 1 }}
quit -noprompt
"""


# -----------------------------------------------------------------------------
# Corrected technology file
# -----------------------------------------------------------------------------

def corrected_tech(text):
    """Kit technology text with the cap1 plane ordered between metal3 and metal4."""
    pattern = re.compile(r"^(\s*planeorder\s+)(\S+)(\s+)(\d+)[ \t]*$", re.MULTILINE)
    found = pattern.findall(text)
    names = [name for _, name, _, _ in sorted(found, key=lambda entry: int(entry[3]))]
    if len(found) != len(set(names)) or "cap1" not in names or "metal3" not in names:
        raise SystemExit("mim_check: the planeorder lines are not as expected")
    if names.index("cap1") == names.index("metal3") + 1:
        raise SystemExit("mim_check: cap1 already follows metal3 in the kit")

    names.remove("cap1")
    names.insert(names.index("metal3") + 1, "cap1")
    order = {name: position for position, name in enumerate(names)}
    return pattern.sub(lambda match: f"{match[1]}{match[2]}{match[3]}{order[match[2]]}", text)


def write_setup(out):
    with open(os.path.join(KIT_MAGIC, "sky130A.tech")) as handle:
        tech = corrected_tech(handle.read())
    tech_path = os.path.abspath(os.path.join(out, "sky130A.tech"))
    with open(tech_path, "w") as handle:
        handle.write(tech)

    with open(os.path.join(KIT_MAGIC, "sky130A.magicrc")) as handle:
        rc_lines = handle.read().splitlines()
    loads = [index for index, line in enumerate(rc_lines) if line.startswith("tech load ")]
    if len(loads) != 1:
        raise SystemExit("mim_check: the kit's magicrc has no single tech load line")
    rc_lines[loads[0]] = f"tech load {tech_path}"
    rc_path = os.path.join(out, "sky130A.magicrc")
    with open(rc_path, "w") as handle:
        handle.write("\n".join(rc_lines) + "\n")
    return rc_path


# -----------------------------------------------------------------------------
# Extraction
# -----------------------------------------------------------------------------

def extract(gds, cell, rcfile, folder):
    os.makedirs(folder, exist_ok=True)
    raw = os.path.join(folder, "magic.spice")
    script = os.path.join(folder, "extract.tcl")
    with open(script, "w") as handle:
        handle.write(EXTRACT_TCL.format(gds=os.path.abspath(gds), cell=cell, spice="magic.spice"))
    with open(os.path.join(folder, "extract.log"), "w") as log:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", os.path.abspath(rcfile),
                                 "extract.tcl"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    if result.returncode != 0 or not os.path.exists(raw):
        raise SystemExit(f"mim_check: Magic failed, see {folder}/extract.log")
    return raw


def schematic_ports(schematic, cell):
    with open(schematic) as handle:
        text = handle.read().replace("\n+", " ")
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise SystemExit(f"mim_check: no subcircuit {cell} in {schematic}")
    return match[1].split()


def write_netlist(raw, cell, ports, path, title):
    """Magic's flat netlist under the schematic's port order, and its parts."""
    with open(raw) as handle:
        lines = handle.read().replace("\n+", " ").splitlines()
    devices = [line for line in lines if line[:1] in ("X", "x")]
    couplings = {}
    for line in lines:
        if line[:1] not in ("C", "c"):
            continue
        _, first, second, value = line.split()[:4]
        farads = spice_value(value)
        if farads > 0:
            pair = tuple(sorted((first, second)))
            couplings[pair] = couplings.get(pair, 0.0) + farads

    nets = {net for line in devices for net in line.split()[1:] if "=" not in net}
    nets.update(net for pair in couplings for net in pair)
    missing = [port for port in ports if port not in nets]
    if missing:
        raise SystemExit(f"mim_check: {raw} lacks the ports {' '.join(missing)}")

    with open(path, "w") as handle:
        handle.write(f"* {title}\n")
        handle.write(f".subckt {cell} {' '.join(ports)}\n")
        handle.writelines(line + "\n" for line in devices)
        for index, ((first, second), farads) in enumerate(sorted(couplings.items())):
            handle.write(f"Cw{index} {first} {second} {farads:.6e}\n")
        handle.write(f".ends {cell}\n")
    return devices, couplings


def spice_value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise SystemExit(f"mim_check: cannot read the value {text}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def mim_units(devices, top, bottom):
    return sum(1 for line in devices
               if line.split()[1:3] == [top, bottom] and MIM_MODEL in line.split())


def report(kit, corrected):
    kit_devices, kit_couplings = kit
    _, fixed_couplings = corrected
    print(f"{'capacitor':<10} {'plates':<8} {'units':>5}  {'kit fF':>9} {'fixed fF':>9}"
          f"  {'kit/unit':>9} {'fixed/unit':>10}  {'removed fF':>10}")
    for name, top, bottom in CAPACITORS:
        units = mim_units(kit_devices, top, bottom)
        if units == 0:
            raise SystemExit(f"mim_check: no MIM unit between {top} and {bottom}")
        pair = tuple(sorted((top, bottom)))
        before = kit_couplings.get(pair, 0.0) * 1e15
        after = fixed_couplings.get(pair, 0.0) * 1e15
        print(f"{name:<10} {top + '-' + bottom:<8} {units:>5}  {before:>9.1f} {after:>9.1f}"
              f"  {before / units:>9.2f} {after / units:>10.2f}  {before - after:>10.1f}")

    print()
    print("other pairs that moved by more than 1 fF")
    for pair in sorted(set(kit_couplings) | set(fixed_couplings)):
        before = kit_couplings.get(pair, 0.0) * 1e15
        after = fixed_couplings.get(pair, 0.0) * 1e15
        if abs(before - after) > 1.0 and pair not in {tuple(sorted(c[1:])) for c in CAPACITORS}:
            print(f"  {pair[0] + '-' + pair[1]:<12} {before:>9.1f} {after:>9.1f}")

    print()
    kit_total = sum(kit_couplings.values()) * 1e15
    fixed_total = sum(fixed_couplings.values()) * 1e15
    print(f"wiring_kit_fF = {kit_total:.1f}")
    print(f"wiring_corrected_fF = {fixed_total:.1f}")
    print(f"wiring_ratio = {fixed_total / kit_total:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="switch array extracted with MIM shielding")
    parser.add_argument("--gds", default="build/gds/switch_array.gds")
    parser.add_argument("--cell", default="switch_array")
    parser.add_argument("--schematic", default="cells/switch_array.spice")
    parser.add_argument("--out", default="build/mim_check")
    args = parser.parse_args(argv)

    os.makedirs(args.out, exist_ok=True)
    ports = schematic_ports(args.schematic, args.cell)
    corrected_rc = write_setup(args.out)

    kit_raw = extract(args.gds, args.cell, os.path.join(KIT_MAGIC, "sky130A.magicrc"),
                      os.path.join(args.out, "kit"))
    fixed_raw = extract(args.gds, args.cell, corrected_rc, os.path.join(args.out, "corrected"))

    kit = write_netlist(kit_raw, args.cell, ports,
                        os.path.join(args.out, f"{args.cell}.kit.spice"),
                        f"{args.cell}, extracted by Magic with the kit's technology file")
    corrected = write_netlist(fixed_raw, args.cell, ports,
                              os.path.join(args.out, f"{args.cell}.spice"),
                              f"{args.cell}, extracted by Magic with cap1 between metal3 and metal4")
    if kit[0] != corrected[0]:
        raise SystemExit("mim_check: the two extractions differ in their devices")
    report(kit, corrected)
    return 0


if __name__ == "__main__":
    sys.exit(main())
