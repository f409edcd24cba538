"""Input offset: its sources at the amplifier input, combined as mean and sigma.

Each part is referred to the amplifier input (divided by the gain Cin / Cfb where it arises at
the output). Threshold and current-factor sigmas are the kit's (mismatch library, read at run
time): sigma(Vt) = delvto / sqrt(W L), sigma(I) / I = factuo / sqrt(W L) + dW / W + dL / L,
W L in um^2, the three terms added as squares.

  stage 2   The second stage sits after CH2, so its offset is not chopped: the first stage must
            hold it with Vos2 / A1 at its input, and the amplifier input sees that times C_T / Cin.
            Vos2 = each driver's dVt and dI / gm, and each load's dVt gm_load / gm_drv and
            dI / gm_drv, from the OTA's operating point.
  CH1       Each switch that opens or closes at an edge moves its channel charge Cch Vov (Cch its
            gate capacitance on less off) onto its terminals, so its mismatch moves
            dQ = Cch dVt + (dW / W + dL / L) Cch Vov. The charge leaves through the switch and
            the bridge: a spike of area dQ (Ron / 2 + Rbridge) at the input whose sign
            alternates with the edges, which CH2 turns into 2 fch dQ (Ron / 2 + Rbridge).
  CH3       The same at the feedback capacitors, drained by the switch into the driven output:
            2 fch dQ Ron / 2 at the output.
  residue   The ripple loop has not settled when the offset is read (0.5 to 1 ms of the run),
            and the mean of a decaying square wave is not zero: the ripple model's mean output
            over that window per volt of OTA offset, times the OTA's offset (first-stage pair
            and loads, and Gm3's pair referred by Gm3 / gm1).
The means: the halves are drawn alike, so only the residue of the OTA's own offset at no skew
has one.

Device values (gm, ids, W, L of the stage-1 and stage-2 devices, read by instance path) come from
a run on the schematics of the OTA and the ripple loop, since extraction renames their devices;
every other block value (A1, Cota, the OTA's own offset, the array, the ripple loop's values)
comes from the netlist that the bench gives, with the drawn blocks extracted.
"""

import math
import re
from pathlib import Path

from model import blocks, ripple

IP = Path(__file__).resolve().parent.parent / "ip"
# the schematics whose devices are read by path (each holds its own chopper)
SCHEMATICS = (IP / "ota.sp", IP / "rrl.sp")

# specification: a 1 kOhm bridge; each input sees two arms in parallel
BRIDGE_ARM = 1e3
SOURCE_RESISTANCE = BRIDGE_ARM / 2
# the offset bench's mean output, 0.5 to 1 ms of the run, from the reset (released at 5 us)
WINDOW = (0.5e-3 - ripple.RESET_RELEASE, 1e-3 - ripple.RESET_RELEASE)
MISMATCH_LIBRARY = "sg13g2_moslv_mismatch.lib"
KINDS = ("nmos", "pmos")
MISMATCH_NAMES = tuple(f"sg13g2_lv_{kind}_{name}_mm" for kind in KINDS for name in ("delvto", "factuo", "dw", "dl"))
DEVICE_VALUES = ("gm", "ids", "w", "l", "mult")
# OTA devices by role: instance path and kind
STAGE2 = {"drvp": ("xota.xdrvp", "nmos"), "drvn": ("xota.xdrvn", "nmos"),
          "srcp": ("xota.xsrcp", "pmos"), "srcn": ("xota.xsrcn", "pmos")}
STAGE1 = {"inp": ("xota.xinp", "pmos"), "inn": ("xota.xinn", "pmos"),
          "loadp": ("xota.xloadp", "nmos"), "loadn": ("xota.xloadn", "nmos"),
          "gm3p": ("xrrl.xgm3.xpairp", "pmos"), "gm3n": ("xrrl.xgm3.xpairn", "pmos")}
# choppers of the array, by the nets between which their channels sit
CHOPPERS = {"ch1": ({"inp", "inn"}, {"xp", "xn"}), "ch3": ({"outp", "outn"}, {"fp", "fn"})}
SWITCHES_A_CHOPPER = 8


# kit mismatch parameters

def mismatch_library(header):
    """The kit's MOS mismatch library beside the corner library that the header loads."""
    text = Path(header).read_text()
    found = re.findall(r"(?im)^\s*\.lib\s+(\S+)/cornerMOSlv\.lib\b", text)
    if len(found) != 1:
        raise blocks.BlockError(f"{header}: {len(found)} cornerMOSlv.lib lines, cannot find the kit's mismatch library")
    return Path(found[0]) / MISMATCH_LIBRARY


def read_mismatch(path):
    """The .param lines of the kit's mismatch library: every name of MISMATCH_NAMES, a positive number."""
    path = Path(path)
    if not path.is_file():
        raise blocks.BlockError(f"{path}: no such file")
    values = {}
    for line in path.read_text().splitlines():
        if not re.match(r"(?i)\s*\.param\b", line):
            continue
        match = re.fullmatch(r"(?i)\s*\.param\s+(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise blocks.BlockError(f"{path}: unread line {line.strip()!r}")
        name, text = match.group(1).lower(), match.group(2)
        try:
            value = float(text)
        except ValueError:
            raise blocks.BlockError(f"{path}: {name} reads {text!r}") from None
        if name in values and values[name] != value:
            raise blocks.BlockError(f"{path}: {name} given twice")
        values[name] = value
    for name in MISMATCH_NAMES:
        if name not in values:
            raise blocks.BlockError(f"{path}: no {name}")
        if not (math.isfinite(values[name]) and values[name] > 0):
            raise blocks.BlockError(f"{path}: {name} = {values[name]!r} is not positive")
    return {name: values[name] for name in MISMATCH_NAMES}


def sigma_vt(mismatch, kind, w, l, mult=1.0):
    """Threshold sigma of one device, as the kit draws it: delvto / sqrt(m W L in um^2)."""
    return mismatch[f"sg13g2_lv_{kind}_delvto_mm"] / math.sqrt(mult * w * l * 1e12)


def sigma_current(mismatch, kind, w, l, mult=1.0):
    """Relative drain-current sigma of one device from mobility, width and length."""
    factor = mismatch[f"sg13g2_lv_{kind}_factuo_mm"] / math.sqrt(mult * w * l * 1e12)
    return math.sqrt(factor ** 2 + (mismatch[f"sg13g2_lv_{kind}_dw_mm"] / w) ** 2
                     + (mismatch[f"sg13g2_lv_{kind}_dl_mm"] / l) ** 2)


def device_sigma(mismatch, kind, device, reference_gm):
    """Offset sigma of one device referred to a gate of transconductance reference_gm:
    dVt gm / gm_ref and dI / gm_ref."""
    vt = sigma_vt(mismatch, kind, device["w"], device["l"], device["mult"])
    current = sigma_current(mismatch, kind, device["w"], device["l"], device["mult"])
    return math.hypot(vt * device["gm"], current * abs(device["ids"])) / reference_gm


def combine(parts):
    """Mean and sigma of a sum of independent parts, each (mean, sigma)."""
    parts = list(parts)
    if not parts:
        raise ValueError("no parts")
    for mean, sigma in parts:
        if not (math.isfinite(mean) and math.isfinite(sigma) and sigma >= 0):
            raise ValueError(f"part ({mean!r}, {sigma!r}) is not a mean and a sigma")
    return sum(mean for mean, _ in parts), math.sqrt(sum(sigma ** 2 for _, sigma in parts))


# netlist: the array's chopper switches

def subcircuits(text):
    """Subcircuits of a SPICE netlist: name -> (ports, instance lines), continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise blocks.BlockError("netlist starts with a continuation line")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    cells, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise blocks.BlockError(f"nested .subckt {words[1]}")
            current = (words[1].lower(), [w.lower() for w in words[2:] if "=" not in w], [])
        elif keyword == ".ends":
            if current is None:
                raise blocks.BlockError(".ends outside a subcircuit")
            cells[current[0]] = (current[1], current[2])
            current = None
        elif current is not None and keyword.startswith("x"):
            current[2].append(words)
    if current is not None:
        raise blocks.BlockError(f"subcircuit {current[0]} has no .ends")
    return cells


def flatten(cells, cell, nets=None, path=()):
    """Kit MOS devices of a cell, recursively: (instance path, d g s b nets, kind)."""
    if cell not in cells:
        raise blocks.BlockError(f"netlist has no subcircuit {cell}")
    ports, instances = cells[cell]
    nets = dict(zip(ports, ports)) if nets is None else nets
    devices = []
    for words in instances:
        plain = [w.lower() for w in words if "=" not in w]
        name, model, nodes = plain[0], plain[-1], plain[1:-1]
        mapped = [nets.get(node, "/".join(path + (node,))) for node in nodes]
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            if len(nodes) != 4:
                raise blocks.BlockError(f"{'.'.join(path + (name,))}: {len(nodes)} nodes on a MOS device")
            devices.append((path + (name,), tuple(mapped), model[-4:]))
        elif model in cells:
            inner = cells[model][0]
            if len(inner) != len(nodes):
                raise blocks.BlockError(f"{name}: {len(nodes)} nodes for the {len(inner)} ports of {model}")
            devices += flatten(cells, model, dict(zip(inner, mapped)), path + (name,))
    return devices


def chopper_switches(netlist_text, cell="array"):
    """The CH1 and CH3 switches of the array: name -> list of (instance path, kind)."""
    devices = flatten(subcircuits(netlist_text), cell)
    found = {}
    for chopper, (one, other) in CHOPPERS.items():
        switches = [(path, kind) for path, (d, _, s, _), kind in devices
                    if (d in one and s in other) or (d in other and s in one)]
        if len(switches) != SWITCHES_A_CHOPPER or sorted(kind for _, kind in switches) != ["nmos"] * 4 + ["pmos"] * 4:
            raise blocks.BlockError(f"{chopper}: {len(switches)} switches found between {sorted(one)} and {sorted(other)}")
        found[chopper] = switches
    return found


def instance(path, kind, prefix="xarray"):
    """ngspice's name for the kit device inside an instance path."""
    return ".".join(("n", prefix, *path, f"nsg13_lv_{kind}"))


# block simulations

def device_lines(roles):
    """Control lines that print each device's operating values as role_value."""
    lines, names = [], []
    for role, (path, kind) in roles.items():
        for value in DEVICE_VALUES:
            lines.append(f"let {role}_{value} = @n.{path}.nsg13_lv_{kind}[{value}]")
            names.append(f"{role}_{value}")
        lines.append("print " + " ".join(f"{role}_{value}" for value in DEVICE_VALUES))
    return names, lines


def switch_deck(header, netlist, switches):
    """Array at code 16, clocks held one way then the other: each switch on and off."""
    lines = ["offset: array chopper switches",
             f'.include "{header}"', f'.include "{netlist}"',
             "vdd vdd 0 {vdd}", "vclk clk 0 {vdd}", "eclkb clkb 0 vdd clk 1", "vrst rst 0 0",
             *blocks.pins(ripple.CODE),
             f"vvicm vicm 0 {blocks.VICM}", f"vsp sp 0 {blocks.VICM}", f"vsn sn 0 {blocks.VICM}",
             "vinp inp 0 {vdd/2}", "vinn inn 0 {vdd/2}",
             f"voutp outp 0 {blocks.VOCM}", f"voutn outn 0 {blocks.VOCM}",
             "xarray inp inn outp outn sp sn vicm clk clkb rst t0 t1 t2 t3 t4 vdd 0 array",
             ".control"]
    names = []
    for phase, clock in (("a", None), ("b", "alter vclk dc = 0")):
        if clock:
            lines.append(clock)
        lines.append("op")
        for chopper, found in switches.items():
            for index, (path, kind) in enumerate(found):
                device = instance(path, kind)
                values = ["cgg", "gds", "vgt"] + (["w", "l", "mult"] if phase == "a" else [])
                for value in values:
                    name = f"{chopper}_{index}_{value}" + ("" if value in ("w", "l", "mult") else f"_{phase}")
                    lines.append(f"let {name} = @{device}[{value}]")
                    names.append(name)
                lines.append("print " + " ".join(names[-len(values):]))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def devices_from(values, roles):
    return {role: {value: values[f"{role}_{value}"] for value in DEVICE_VALUES} for role in roles}


def switches_from(values, switches):
    """Per chopper: each switch's channel capacitance, the on conductance, overdrive and size."""
    result = {}
    for chopper, found in switches.items():
        rows = []
        for index, (path, kind) in enumerate(found):
            get = lambda value: values[f"{chopper}_{index}_{value}"]
            on = "a" if get("gds_a") > get("gds_b") else "b"
            off = "b" if on == "a" else "a"
            rows.append({"kind": kind, "cch": get(f"cgg_{on}") - get(f"cgg_{off}"), "gds": get(f"gds_{on}"),
                         "vgt": get(f"vgt_{on}"), "on": on, "w": get("w"), "l": get("l"), "mult": get("mult")})
        if sorted(row["on"] for row in rows) != ["a"] * 4 + ["b"] * 4:
            raise blocks.BlockError(f"{chopper}: the switches are not on four in each clock phase")
        if not all(row["cch"] > 0 for row in rows):
            raise blocks.BlockError(f"{chopper}: a switch's gate capacitance does not fall when it opens")
        result[chopper] = rows
    return result


def charge_sigma(mismatch, rows):
    """Sigma of the charge that all the chopper's switches leave at one edge, in C:
    Cch dVt and the charge's own W, L share (dW / W + dL / L) Cch Vov, each switch on its own."""
    total = 0.0
    for row in rows:
        vt = sigma_vt(mismatch, row["kind"], row["w"], row["l"], row["mult"])
        size = math.hypot(mismatch[f"sg13g2_lv_{row['kind']}_dw_mm"] / row["w"],
                          mismatch[f"sg13g2_lv_{row['kind']}_dl_mm"] / row["l"])
        total += (row["cch"] * vt) ** 2 + (row["cch"] * row["vgt"] * size) ** 2
    return math.sqrt(total)


def chopper_offset(charge, resistance, fch=ripple.FCH):
    """Offset from a chopper's charge mismatch: spikes of area charge x resistance at each of 2 fch edges a second."""
    return 2 * fch * charge * resistance


def stage2_offset(vos2, a1, ct, cin):
    """Second stage's offset at the amplifier input: Vos2 / A1 at the OTA input, times C_T / Cin."""
    return vos2 / a1 * ct / cin


def on_resistance(rows):
    """One path's on resistance, NMOS and PMOS in parallel: two paths a phase, two phases."""
    return 4 / sum(row["gds"] for row in rows)


def parts(mismatch, ota, devices, switches, array, loop, vos_systematic, fch=ripple.FCH):
    """Each part's (mean, sigma) at the amplifier input, and the values behind them."""
    cin = 0.5 * (array["cin_p"] + array["cin_n"])
    cfb = 0.5 * (array["cfb_p"] + array["cfb_n"])
    ct = 0.5 * (array["ct_p"] + array["ct_n"] + ota["cota_p"] + ota["cota_n"])
    gain = cin / cfb

    # stage 2: drivers and loads referred to the driver gates, then over A1
    gm_drive = 0.5 * (devices["drvp"]["gm"] + devices["drvn"]["gm"])
    stage2 = math.sqrt(sum(device_sigma(mismatch, STAGE2[role][1], devices[role], gm_drive) ** 2 for role in STAGE2))
    stage2_input = stage2_offset(stage2, ota["a1"], ct, cin)

    # OTA offset that the ripple loop corrects: pair, loads and Gm3's pair at the pair's gates
    gm1 = 0.5 * (devices["inp"]["gm"] + devices["inn"]["gm"])
    ota_sigma = math.sqrt(
        sum(device_sigma(mismatch, STAGE1[role][1], devices[role], gm1) ** 2 for role in ("inp", "inn", "loadp", "loadn"))
        + sum((loop.gm_ratio * device_sigma(mismatch, "pmos", devices[role], devices[role]["gm"])) ** 2
              for role in ("gm3p", "gm3n")))
    leak = ripple.window_mean(loop, *WINDOW) / loop.vos / gain

    ch1_rows, ch3_rows = switches["ch1"], switches["ch3"]
    ch1_ron, ch3_ron = on_resistance(ch1_rows), on_resistance(ch3_rows)
    ch1 = chopper_offset(charge_sigma(mismatch, ch1_rows), ch1_ron / 2 + SOURCE_RESISTANCE, fch)
    ch3 = chopper_offset(charge_sigma(mismatch, ch3_rows), ch3_ron / 2, fch) / gain

    found = {"ch1": (0.0, ch1), "ch3": (0.0, ch3), "residue": (leak * vos_systematic, abs(leak) * ota_sigma),
             "stage2": (0.0, stage2_input)}
    details = {"cin_over_cfb": gain, "ct_over_cin": ct / cin, "a1": ota["a1"], "stage2_vos_uv": stage2 * 1e6,
               "ota_vos_sigma_uv": ota_sigma * 1e6, "leak_uv_per_mv": leak * 1e3,
               "ch1_ron_kohm": ch1_ron / 1e3, "ch3_ron_kohm": ch3_ron / 1e3,
               "ch1_charge_sigma_fc": charge_sigma(mismatch, ch1_rows) * 1e15,
               "ch3_charge_sigma_fc": charge_sigma(mismatch, ch3_rows) * 1e15}
    return found, details


def measure(folder, header, netlist, progress=lambda text: None):
    """Every part's block values at the corner, and the offset's mean and sigma."""
    mismatch = read_mismatch(mismatch_library(header))
    roles = {**STAGE2, **STAGE1}
    names, lines = device_lines(roles)
    ota = ripple.run(folder, "offset_ota", ripple.ota_deck(header, netlist), ripple.OTA_VALUES, progress)
    blocks.positive({name: ota[name] for name in ("a1", "cota_p", "cota_n")}, "offset_ota")
    schematic = blocks.schematic_netlist(netlist, Path(folder) / "offset_schematic_cells.spice", SCHEMATICS)
    devices = devices_from(ripple.run(folder, "offset_devices", ripple.ota_deck(header, schematic, lines),
                                      tuple(names), progress), roles)
    for role, device in devices.items():
        blocks.positive({name: device[name] for name in ("gm", "w", "l", "mult")}, f"offset_ota {role}")
    switches = chopper_switches(Path(netlist).read_text())
    text, switch_names = switch_deck(header, netlist, switches)
    switch_values = ripple.run(folder, "offset_switches", text, tuple(switch_names), progress)
    array = ripple.run(folder, "offset_array", blocks.array_deck(ripple.CODE, header, netlist), blocks.ARRAY_VALUES, progress)
    blocks.positive(array, "offset_array")
    # the ripple loop at the ripple bench's skew: its start in reset scales with the offset
    loop = ripple.loop_from(ripple.run_blocks(folder, header, netlist, progress, prefix="offset_ripple"))
    found, details = parts(mismatch, ota, devices, switches_from(switch_values, switches), array, loop, ota["vos"])
    mean, sigma = combine(found.values())
    result = {"mean_uv": mean * 1e6, "sigma_uv": sigma * 1e6,
              **{f"{name}_sigma_uv": part[1] * 1e6 for name, part in found.items()},
              "residue_mean_uv": found["residue"][0] * 1e6, **details}
    return {f"offset_{name}": float(value) for name, value in result.items()}
