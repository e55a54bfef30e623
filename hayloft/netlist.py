from pathlib import Path

from hayloft.wrdata import DataError

# STAGE NETS OF THE CORE
# A noisy device belongs to the stage whose nets it touches. Coupling capacitors join two
# stages but make no noise, and dummies touch supplies alone, so both are left out.
STAGE_NETS = {
    "input": {"x", "y", "g1p", "g2n", "f1"},
    "cancel": {"w", "g3p", "g4n"},
    "combine": {"out", "g5p", "g6n", "f2"},
}

# TRANSISTORS OF EACH STAGE
STAGE_DEVICES = {
    "input": {"pfet": "m1p", "nfet": "m2n"},
    "cancel": {"pfet": "m3p", "nfet": "m4n"},
    "combine": {"pfet": "m5p", "nfet": "m6n"},
}


def subcircuit_lines(text, name):
    """Element lines of one subcircuit, with continuation lines joined."""
    lines = []
    inside = False
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            continue
        if not inside:
            continue
        if words[0] == ".ends":
            return lines
        if line.startswith("+"):
            if not lines:
                raise DataError(f"continuation before the first element of {name}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    raise DataError(f"subcircuit {name} not found or not closed")


def instance_nets(text, name):
    """Terminal nets and model of every kit device in a subcircuit, all lower case."""
    devices = {}
    for line in subcircuit_lines(text, name):
        words = line.lower().split()
        if not words[0].startswith("x"):
            continue
        models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
        if not models:
            raise DataError(f"{words[0]} in {name} has no kit model")
        devices[words[0]] = (set(words[1:models[0]]), words[models[0]])
    if not devices:
        raise DataError(f"subcircuit {name} holds no devices")
    return devices


def core_stages(path, name="lna_core"):
    """Stage of every noisy core device (transistors and resistors) in a netlist file."""
    path = Path(path)
    if not path.exists():
        raise DataError(f"{path}: missing")
    stages = {}
    for instance, (nets, model) in instance_nets(path.read_text(), name).items():
        if model.startswith("sky130_fd_pr__cap_"):
            continue
        touched = [stage for stage, members in STAGE_NETS.items() if nets & members]
        if not touched:
            continue
        if len(touched) > 1:
            raise DataError(f"{instance} touches the nets of {len(touched)} stages")
        stages[instance] = touched[0]
    missing = set(STAGE_NETS) - set(stages.values())
    if missing:
        raise DataError(f"no devices found in stage {', '.join(sorted(missing))}")
    return stages



def core_transistors(path, name="lna_core"):
    """Schematic name (m1p to m6n) of every stage transistor of the core in a netlist file.

    An extracted core numbers each finger apart, so a name usually holds many instances.
    """
    stages = core_stages(path, name)
    devices = instance_nets(Path(path).read_text(), name)
    transistors = {}
    for instance, stage in stages.items():
        nets, model = devices[instance]
        # A power-down switch shares a gate net with its stage but is not one of its devices.
        if nets & {"pd", "pdb"}:
            continue
        for kind, device in STAGE_DEVICES[stage].items():
            if f"__{kind}_" in model:
                transistors[instance] = device
    missing = {device for stage in STAGE_DEVICES.values() for device in stage.values()} - set(transistors.values())
    if missing:
        raise DataError(f"no instances of {', '.join(sorted(missing))} found")
    return transistors


def core_resistors(path, schematic, name="lna_core"):
    """Schematic name (rf1, rb1p and so on) of every resistor of the core in a netlist file.

    Each resistor is matched on its nets, which an extraction keeps from the schematic's labels.
    """
    path, schematic = Path(path), Path(schematic)
    for file in (path, schematic):
        if not file.exists():
            raise DataError(f"{file}: missing")
    reference = {}
    for instance, (nets, model) in instance_nets(schematic.read_text(), name).items():
        if "__res_" not in model:
            continue
        key = frozenset(nets)
        if key in reference:
            raise DataError(f"{instance} and x{reference[key]} in {schematic} have the same nets")
        reference[key] = instance.removeprefix("x")
    resistors = {}
    for instance, (nets, model) in instance_nets(path.read_text(), name).items():
        if "__res_" not in model:
            continue
        if frozenset(nets) not in reference:
            raise DataError(f"{instance} in {path} matches no resistor of {schematic}")
        resistors[instance] = reference[frozenset(nets)]
    missing = set(reference.values()) - set(resistors.values())
    if missing:
        raise DataError(f"no instances of {', '.join(sorted(missing))} found in {path}")
    return resistors


def core_switches(path, name="lna_core"):
    """Power-down switches of the core in a netlist file, the transistors that PD or PDB drive."""
    path = Path(path)
    if not path.exists():
        raise DataError(f"{path}: missing")
    return {instance for instance, (nets, model) in instance_nets(path.read_text(), name).items()
            if "fet_" in model and nets & {"pd", "pdb"}}


def extracted_cells(text):
    """Names of the cells that a run's cells.spice holds as Magic extractions, in order."""
    return [line[2:].split(",")[0] for line in text.splitlines()
            if line.startswith("* ") and line.endswith(", extracted by Magic")]


def describe(text):
    """The netlist of a run in words: which drawn cells were extracted, or schematic."""
    extracted = extracted_cells(text)
    names = [name.removeprefix("lna_") for name in ("lna_core", "lna_bias") if name in extracted]
    return f"extracted {' and '.join(names)}" if names else "schematic"
