# The extraction renames the core's devices, so they are told apart by model and nets
DTMOST_DIODES = ((frozenset({"A"}), "D1"), (frozenset({"B", "K2"}), "D2"), (frozenset({"C"}), "D3"))


def device_kind(nets, model):
    """Kind of one kit device of the drawn core from its model and its nets (d g s b):
    D1, D2, D3, DTMOST dummy, pair A, pair B, pair dummy or ladder; None if none fits."""
    nets = [net.upper() for net in nets]
    model = model.lower()
    if model in ("rppd", "sg13_lv_nmos") or any(net.startswith("TRIM") for net in nets):
        return "ladder"
    if model != "sg13_lv_pmos" or len(nets) != 4:
        return None
    drain, gate, source, bulk = nets
    if set(nets) == {"TAIL"}:
        return "pair dummy"
    if set(nets) == {"VSS"}:
        return "DTMOST dummy"
    if bulk == "TAIL":
        return {"A": "pair A", "B": "pair B"}.get(gate)
    diode = set(nets) - {"VSS"}
    for anodes, kind in DTMOST_DIODES:
        if diode == anodes:
            return kind
    return None
