"""The core's MOS devices, from the cells of a sign-off run."""
from waveform import WaveformError

CORE = "druvane_core"


def read_subcircuits(path):
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from None

    # join continuation lines, drop comments
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)

    subcircuits = {}
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            subcircuits[current] = (ports, [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] == "x":
            subcircuits[current][1].append(words)
    if CORE not in subcircuits:
        raise WaveformError(f"{path}: no .subckt {CORE}")
    return subcircuits


def mos_devices(path):
    """(drain, gate, source) of every MOS of the core, in the core's own net names.

    A block's inner net takes its hierarchical name (xhold.tmr), which is also
    what the extracted core calls it.
    """
    subcircuits = read_subcircuits(path)
    devices = []

    def walk(name, mapping, prefix):
        ports, instances = subcircuits[name]
        for words in instances:
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes[-1]
            nets = [mapping.get(node, prefix + node) for node in nodes[:-1]]
            if model in subcircuits:
                inner_ports = subcircuits[model][0]
                if len(inner_ports) != len(nets):
                    raise WaveformError(f"{words[0]}: {len(nets)} nodes for {model}'s {len(inner_ports)} ports")
                walk(model, dict(zip(inner_ports, nets)), f"{prefix}{words[0]}.")
            elif "fet" in model:
                if len(nets) != 4:
                    raise WaveformError(f"{prefix}{words[0]}: a MOS with {len(nets)} nodes")
                devices.append((prefix + words[0], nets[0], nets[1], nets[2]))

    ports = subcircuits[CORE][0]
    walk(CORE, {port: port for port in ports}, "")
    if not devices:
        raise WaveformError(f"{path}: no MOS device in {CORE}")
    return devices


def column(net):
    """The record's column for a core net."""
    return "core_" + net.replace(".", "_")
