from benches.wires import load, read_wires

SLOT_S = 200e-9
ROTATION_S = 4 * SLOT_S
FIRST_SLOT_S = 310e-9
PRECHARGE_S = 150e-9
READ_DELAY_S = 150e-9
EDGE_S = 0.2e-9
SOURCE_OHMS = 1e3
VREF = 0.5
LOADS = read_wires()

# integrator 1 precharges in the first slot after reset, as in the sequencer
FIRST_PRECHARGE_SLOT = {1: 0, 2: 1, 3: 2, 0: 3}


def precharge_slot(integrator, rotation=0):
    return FIRST_PRECHARGE_SLOT[integrator] + 4 * rotation


def slot_start(slot):
    return FIRST_SLOT_S + slot * SLOT_S


def sample_slot(integrator, rotation=0):
    return precharge_slot(integrator, rotation) + 1


def read_slot(integrator, rotation=0):
    return precharge_slot(integrator, rotation) + 2


def read_instant(integrator, rotation=0):
    return slot_start(read_slot(integrator, rotation)) + READ_DELAY_S


def phase_sources(integrator, suffix, supply="supply", comp="comp"):
    """Pulse sources for ph_s, ph_r, ph_d and ph_p of one integrator, each through the output resistance of a
    kit flip-flop and loaded by the wire of the IP.

    Every phase changes on a slot edge, as the sequencer's registered outputs do. ph_p falls 150 ns into its
    slot. With comp at 0 the Precharge slot becomes a second Discharge.
    """
    start = slot_start(precharge_slot(integrator))
    width = SLOT_S - EDGE_S
    edge = f"{EDGE_S:.3g}"
    sources = {
        "ph_p": f"pulse(0 {{{comp}*{supply}}} {start:.6g} {edge} {edge} {PRECHARGE_S - EDGE_S:.6g} {ROTATION_S:.6g})",
        "ph_s": f"pulse(0 {{{supply}}} {start + SLOT_S:.6g} {edge} {edge} {width:.6g} {ROTATION_S:.6g})",
        "ph_r": f"pulse(0 {{{supply}}} {start + 2 * SLOT_S:.6g} {edge} {edge} {width:.6g} {ROTATION_S:.6g})",
        "ph_d": (f"pulse({{{supply}}} 0 {{{start:.6g} + (1 - {comp})*{SLOT_S:.6g}}} {edge} {edge} "
                 f"{{{3 * SLOT_S - EDGE_S:.6g} - (1 - {comp})*{SLOT_S:.6g}}} {ROTATION_S:.6g})"),
    }
    lines = []
    for phase, source in sources.items():
        node = f"{phase}{suffix}"
        lines.append(f"v{node} {node}_source 0 {source}")
        lines.append(f"r{node} {node}_source {node} {SOURCE_OHMS:.6g}")
        lines.append(f"cwire_{node} {node} 0 {load(LOADS, f'{phase}{integrator}'):.4g}")
    return lines


def driven_integrator(integrator, suffix, bias, trim="trim_bit0 trim_bit1 trim_bit2"):
    """One non-overlap driver and its integrator, with the wire loads of the IP on the switch drives."""
    switches = ("s1", "s1_b", "s23", "s23_b", "s4", "s4_b", "s58", "s58_b", "s9", "s9_b")
    drives = " ".join(f"{switch}{suffix}" for switch in switches)
    phases = " ".join(f"{phase}{suffix}" for phase in ("ph_s", "ph_r", "ph_d", "ph_p"))
    lines = [f"xdriver{suffix} {phases} {drives} vdd 0 csi_nonoverlap",
             f"xintegrator{suffix} vin vref vout {bias} {drives} {trim} vdd 0 csi_integrator"]
    lines += [f"cwire_{switch}{suffix} {switch}{suffix} 0 {load(LOADS, f'{switch}_{integrator}'):.4g}"
              for switch in switches]
    return lines
