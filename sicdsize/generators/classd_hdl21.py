"""Hdl21 generator of classd_unit. It runs in the kit's own virtual environment:

    .venvs/ihp/bin/python sicdsize/generators/classd_hdl21.py --kit sg13g2 RECORD NETLIST
"""

import argparse
import io
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import topology  # noqa: E402

KITS = {"sg13g2": "ihp_hdl21"}


def build(record, package):
    import hdl21 as h
    from hdl21.prefix import µ

    modules = {}
    for name in ("classd_driver", "classd_output"):
        module = h.Module(name=name)
        nets = {}
        for port in topology.PORTS[name]:
            nets[port] = module.add(h.Port(name=port))
        for device in topology.subckt_devices(record, name):
            for net in device.nets:
                if net not in nets:
                    nets[net] = module.add(h.Signal(name=net))
            kind = h.MosType.PMOS if device.kind == "pmos" else h.MosType.NMOS
            # the device family is given, since the default maps to no device on some kits
            mos = h.Mos(tp=kind, family=h.MosFamily.CORE, w=device.w * µ, l=device.l * µ, nf=device.ng)
            module.add(mos(d=nets[device.d], g=nets[device.g], s=nets[device.s], b=nets[device.b]), name=device.name)
        modules[name] = module

    top = h.Module(name="classd_unit")
    nets = {port: top.add(h.Port(name=port)) for port in topology.PORTS["classd_unit"]}
    nets |= {net: top.add(h.Signal(name=net)) for net in ("GP", "GN")}
    for name, label in (("classd_driver", "XDRV"), ("classd_output", "XOUT")):
        top.add(modules[name](**{port: nets[port] for port in topology.PORTS[name]}), name=label)
    package.compile(top)
    return top


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", required=True)
    parser.add_argument("record")
    parser.add_argument("netlist")
    args = parser.parse_args(argv)
    if args.kit not in KITS:
        parser.error(f"unknown kit {args.kit!r}; the kits are: {', '.join(sorted(KITS))}")
    try:
        record = topology.load(args.record)
    except topology.RecordError as error:
        parser.exit(2, f"error: {error}\n")
    package = __import__(KITS[args.kit])
    import hdl21 as h

    top = build(record, package)
    text = io.StringIO()
    h.netlist(top, text, fmt="spice")
    body = [line for line in text.getvalue().split("\n") if not line.startswith("* ") or line.startswith("* No")]
    head = [f"* classd_unit for {args.kit}, written by sicdsize/generators/classd_hdl21.py with Hdl21",
            f"* from {args.record}; generated, not edited"]
    Path(args.netlist).parent.mkdir(parents=True, exist_ok=True)
    Path(args.netlist).write_text("\n".join(head + body).rstrip() + "\n")


if __name__ == "__main__":
    main()
