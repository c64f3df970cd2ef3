"""Robustness of the drawn discharge paths at a simulated peak current and I2t.

The drawn figures come from the tally that layout/druvane_core.tcl writes
beside the GDS as it paints each path, so a row divides by what was drawn.
"""

from waveform import WaveformError

# Metals of the kit: sheet resistance at 30 C (the nominal
# sw_sky130_fd_pr__res_generic_mN_rs of libs.tech/combined), thickness (the
# height lines of the Magic technology file) and the temperature coefficients
# of the same generic metal resistor models, referred to 30 C.
METALS = {
    "met1": {"sheet": 0.124, "thickness": 0.36e-6, "tc1": 3.179e-3, "tc2": 3.094e-7},
    "met2": {"sheet": 0.124, "thickness": 0.36e-6, "tc1": 3.161e-3, "tc2": -7.272e-7},
    "met3": {"sheet": 0.046, "thickness": 0.845e-6, "tc1": 3.424e-3, "tc2": -7.739e-7},
    "met4": {"sheet": 0.046, "thickness": 0.845e-6, "tc1": 3.424e-3, "tc2": -7.739e-7},
    "met5": {"sheet": 0.0275, "thickness": 1.26e-6, "tc1": 3.500e-3, "tc2": -7.500e-7},
}
METAL_TREF = 30.0

# aluminium: 2.70 g/cm3 and 0.90 J/(g K)
HEAT_CAPACITY = 2.43e6

CUT_LAYERS = ("licon", "mcon", "via1", "via2", "via3", "via4")
PATHS = ("d1", "d2", "d_up", "d_dn")
SIDES = ("pad", "far")

# the rise is integrated in this many steps of the current's action; a run
# that passes the ceiling has long melted and is reported at it
RISE_STEPS = 2000
RISE_CEILING = 1e4


def resistivity(metal, temperature):
    layer = METALS[metal]
    step = temperature - METAL_TREF
    return layer["sheet"] * layer["thickness"] * (1.0 + layer["tc1"] * step + layer["tc2"] * step * step)


def metal_rise(current_i2t, share, width, metals, temperature):
    """Adiabatic rise in kelvin of the hottest layer of a stacked run.

    The run carries share of a current whose I2t (A2 s) is given, on the
    listed metals, each of the drawn width (m). The current divides between
    the layers by their conductance at the starting temperature, and each
    layer then heats on its own: c dT = J2 rho(T) dt, integrated over the
    action J2 dt with rho following the kit's temperature coefficients.
    """
    if not metals:
        raise WaveformError("a metal run with no layers")
    if not (current_i2t >= 0 and 0 < share <= 1 and width > 0):
        raise WaveformError(f"a metal run with share {share:g} and width {width:g} m")
    conductances = {metal: METALS[metal]["thickness"] / resistivity(metal, temperature) for metal in metals}
    total = sum(conductances.values())
    hottest = 0.0
    for metal in metals:
        fraction = conductances[metal] / total
        area = width * METALS[metal]["thickness"]
        action = (share * fraction) ** 2 * current_i2t / area ** 2
        step = action / RISE_STEPS
        now = temperature
        for _ in range(RISE_STEPS):
            half = now + 0.5 * step * resistivity(metal, now) / HEAT_CAPACITY
            now += step * resistivity(metal, half) / HEAT_CAPACITY
            if now - temperature > RISE_CEILING:
                now = temperature + RISE_CEILING
                break
        hottest = max(hottest, now - temperature)
    return hottest


def read_tally(path):
    """The drawn paths: junction, cuts, metal runs and squares of each."""
    try:
        with open(path, encoding="utf-8") as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from None
    if not lines or not lines[0].startswith("#"):
        raise WaveformError(f"{path}: no header line")

    paths = {name: {"junction": None, "cuts": {}, "runs": [], "squares": {}} for name in PATHS}
    for number, line in enumerate(lines[1:], 2):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        try:
            kind, name = words[0], words[1]
            if name not in paths:
                raise ValueError(f"unknown path '{name}'")
            entry = paths[name]
            if kind == "junction" and len(words) == 5:
                stripes, length, width = int(words[2]), float(words[3]), float(words[4])
                if entry["junction"] is not None:
                    raise ValueError("a second junction line")
                if stripes < 1 or length <= 0 or width <= 0:
                    raise ValueError("a junction with no stripes or no size")
                entry["junction"] = (stripes, length * 1e-6, width * 1e-6)
            elif kind == "cuts" and len(words) == 5:
                side, layer, count = words[2], words[3], int(words[4])
                if side not in SIDES or layer not in CUT_LAYERS:
                    raise ValueError(f"unknown side '{side}' or cut layer '{layer}'")
                if count < 1:
                    raise ValueError("a cut layer listed with no cuts")
                entry["cuts"][(side, layer)] = entry["cuts"].get((side, layer), 0) + count
            elif kind == "run" and len(words) == 6:
                share, width = float(words[3]), float(words[4])
                metals = words[5].split(",")
                if any(metal not in METALS for metal in metals):
                    raise ValueError(f"unknown metal in '{words[5]}'")
                entry["runs"].append((words[2], share, width * 1e-6, metals))
            elif kind == "squares" and len(words) == 4:
                metals, squares = tuple(sorted(words[2].split(","))), float(words[3])
                if any(metal not in METALS for metal in metals) or squares < 0:
                    raise ValueError(f"unknown metal in '{words[2]}' or negative squares")
                entry["squares"][metals] = entry["squares"].get(metals, 0.0) + squares
            else:
                raise ValueError(f"cannot read '{kind}' with {len(words) - 1} fields")
        except (ValueError, IndexError) as error:
            raise WaveformError(f"{path}: line {number}: {error}") from None

    for name, entry in paths.items():
        if entry["junction"] is None:
            raise WaveformError(f"{path}: no junction line for {name}")
        if not entry["runs"]:
            raise WaveformError(f"{path}: no metal run for {name}")
        for side in SIDES:
            if not any(key[0] == side for key in entry["cuts"]):
                raise WaveformError(f"{path}: no cuts on the {side} side of {name}")
    return paths


def path_resistance(entry, temperature=METAL_TREF):
    """Drawn metal of a path in ohms: each stack's squares over its layers in parallel."""
    total = 0.0
    for metals, squares in entry["squares"].items():
        conductance = sum(METALS[metal]["thickness"] / resistivity(metal, temperature) for metal in metals)
        total += squares / conductance
    return total


def conducting_perimeter(entry):
    stripes, length, _ = entry["junction"]
    return 2 * stripes * length


def junction_density(peak, entry):
    """Peak current per um of the stripes' long edges, in mA/um."""
    return peak * 1e3 / (conducting_perimeter(entry) * 1e6)


def cut_current(peak, entry):
    """Peak current per cut on the layer and side with the fewest cuts, in mA."""
    return peak * 1e3 / min(entry["cuts"].values())


def hottest_run(i2t, entry, temperature):
    return max(metal_rise(i2t, share, width, metals, temperature) for _, share, width, metals in entry["runs"])


def path_figures(name, peak, i2t, entry, temperature):
    """Robustness figures of one drawn path, named for the sign-off."""
    return [
        (f"{name}_ma_per_um", junction_density(peak, entry)),
        (f"{name}_rise_k", hottest_run(i2t, entry, temperature)),
        (f"{name}_ma_per_cut", cut_current(peak, entry)),
    ]
