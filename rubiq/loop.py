import math

import numpy as np

from .model import ModelError, cm_loop, node_point
from .spice import SimulationError, run_ngspice, topology_netlist, topology_instances

STEP = 1e-3  # V of common mode on the broken gates, either way


class LoopError(ValueError):
    pass


def return_ratio(point, node):
    """Common-mode gain once round every loop through one node, with the couplings from that node to the others
    broken: L_ko (I - L_oo)^-1 L_ok of the loop matrix. It reaches 1 where the loop radius does."""
    loop = np.array(cm_loop(point.cm_coupling, point.g_cm))
    k = point.topology.index(node)
    others = [j for j in range(len(loop)) if j != k]
    inner = np.eye(len(others)) - loop[np.ix_(others, others)]
    return float(loop[k, others] @ np.linalg.solve(inner, loop[others, k]))


def broken_roles(topology, node):
    """Pairs that read the node and drive another one."""
    return [pair.role for pair in topology.pairs if pair.reads == node and pair.drives != node]


def loop_deck(design, corner, supplies, input_cm, node, name="block"):
    """Two copies of the block: a whole one (nets a_*) that sets the node's common mode, and one (nets b_*) whose
    couplings from the node read that common mode plus a step instead of the node itself."""
    topology = design.topology
    base = topology.nets[node]
    lines = [f"* rubiq: common-mode loop of {topology.name} broken at {node}, {corner.name}", *corner.model_lines(),
             topology_netlist(design, name).rstrip("\n"),
             f"Vc vddc 0 {supplies['vddc']:.6f}", f"Vq vddq 0 {supplies['vddq']:.6f}", "Vs vss 0 0"]
    for copy in ("a_", "b_"):
        for name_in in topology.inputs:
            net = topology.nets[name_in]
            lines += [f"V{copy}{net}p {copy}{net}p 0 {input_cm:.6f}", f"V{copy}{net}n {copy}{net}n 0 {input_cm:.6f}"]
    lines += topology_instances(design, name, "a_")
    lines += topology_instances(design, name, "b_", {role: "t_" + base for role in broken_roles(topology, node)})
    lines += [f"Et t 0 vol='(v(a_{base}p) + v(a_{base}n)) / 2'", "Vstep t t_step 0",
              f"Ep t_{base}p 0 t_step 0 1", f"En t_{base}n 0 t_step 0 1",
              ".control", f"alter Vstep dc = {-STEP}", "op",
              f"let level = (v(b_{base}p) + v(b_{base}n)) / 2", 'echo "loop up $&level"', f"alter Vstep dc = {STEP}",
              "op", f"let level = (v(b_{base}p) + v(b_{base}n)) / 2", 'echo "loop down $&level"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measured_ratio(design, corner, supplies, input_cm, node, folder, kit=None):
    """The return ratio from ngspice: the node's common-mode move over the step on the broken gates."""
    log = run_ngspice(loop_deck(design, corner, supplies, input_cm, node), folder, "loop", kit=kit)
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "loop" and words[1] in ("up", "down"):
            if words[1] in found:
                raise SimulationError(f"{folder}/loop.log: two '{words[1]}' lines")
            try:
                found[words[1]] = float(words[2])
            except ValueError:
                found[words[1]] = math.nan
            if not math.isfinite(found[words[1]]):
                raise SimulationError(f"{folder}/loop.log: unreadable line: {line}")
    if set(found) != {"up", "down"}:
        raise SimulationError(f"{folder}/loop.log: no 'loop up' and 'loop down' lines")
    up, down = found["up"], found["down"]
    # the step sits between the node's own level and the gates, so the gates fall as Vstep rises
    return (up - down) / (2 * STEP)


def compare(fit, design, corner, supplies, node, folder, kit=None):
    """The tool's return ratio and radius beside the ratio that ngspice measures at the same supplies."""
    point = node_point(fit, design, supplies, cap_scale=corner.cap_scale)
    if not np.all(np.isfinite(point.g_cm)) or min(point.g_cm) <= 0:
        raise ModelError("a node without common-mode conductance has no loop to compare")
    return {"tool": return_ratio(point, node), "radius": point.cm_radius,
            "ngspice": measured_ratio(design, corner, supplies, point.input_cm, node, folder, kit)}
