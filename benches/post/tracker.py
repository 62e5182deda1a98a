"""tracker bench: VG's ceiling, the replica's offset and the Rf2 bounds"""

from placid_meas.bench import D1, check_bias_running, figure, op_value, run_dir
from placid_meas.cli import main

TEST_VOLTAGE = 1e-3


@main
def report():
    folder = run_dir()
    offsets = []
    for end, k in (("max", 8), ("min", 0)):
        path = folder / f"tracker_{k}.raw"
        supply = op_value(path, "bvdd")
        vg = op_value(path, "xdut.vg")
        check_bias_running(path)
        offset = 1e3 * (op_value(path, "xdut.vrep") - op_value(path, D1))
        rf2 = -TEST_VOLTAGE / op_value(path, "i(vrf)")
        rf1 = -TEST_VOLTAGE / op_value(path, "i(vrf1)")
        figure(f"vg_{end}_v", vg)
        figure(f"vrep_offset_{end}_mv", offset, digits=3)
        figure(f"rf2_{end}_ohm", rf2, digits=2)
        figure(f"rf1_{end}_ohm", rf1, digits=2)
        figure(f"idd_{end}_ma", -1e3 * op_value(path, "i(vsup)"), digits=3)
        offsets.append(abs(offset))
        if end == "min":
            figure("headroom_v", supply - vg)
            figure("rf2_min_ohm", rf2, digits=2)
    figure("vrep_offset_mv", max(offsets), digits=3)


if __name__ == "__main__":
    report()
