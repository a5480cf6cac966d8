"""The headroom bench's replica devices copy the Gm stage's devices and nets."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = {"replica_p": "sg13_hv_pmos", "replica_n": "sg13_hv_nmos"}


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            sizes = dict(word.lower().split("=") for word in words if "=" in word)
            plain = [word.lower() for word in words if "=" not in word]
            found[plain[0]] = (plain[1:-1], plain[-1], sizes)
    return found


def cell_net(net):
    # bench nets reach the Gm stage as xdut.xgm.NET inside it, or as xdut.NET or a top pin at its ports
    for prefix in ("xdut.xgm.", "xdut."):
        if net.startswith(prefix):
            return net[len(prefix):]
    return net


def test_replicas_match_the_gm_stage():
    cell = devices(ROOT / "cells" / "theda_gm.spice")
    replicas = {name: entry for name, entry in devices(ROOT / "benches" / "headroom.sp").items()
                if entry[1] in MODELS}
    assert len(replicas) == 10

    for name, (nets, model, sizes) in replicas.items():
        # XRGPA1 copies XMGPA1, and XRM1A copies XM1A
        rest = name[len("xr"):]
        original = "xm" + rest if "xm" + rest in cell else "x" + rest
        assert original in cell, name
        cell_nets, cell_model, cell_sizes = cell[original]
        assert MODELS[model] == cell_model, name
        assert [cell_net(net) for net in nets] == cell_nets, name
        assert sizes == cell_sizes, name
