"""Process kits that sicdsize can size the class-D unit cell for."""

import dataclasses
import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


# ".include FILE" or ".lib FILE SECTION"; a lone ".lib SECTION" opens a section and names no file
REFERENCE = re.compile(r"^[ \t]*\.(?:include|inc)[ \t]+(\S+)|^[ \t]*\.lib[ \t]+(\S+)[ \t]+\S+", re.I | re.M)


class KitError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Kit:
    name: str
    signoff_kit: str
    pdk: str
    nmos: str
    pmos: str
    lmin: float
    wmin: float
    grid: float
    venv: str
    hdl21_package: str
    osdi: tuple = ()
    # largest voltage across any terminal pair that the transistor models allow (VDS_MAX and its kin)
    vmax: float = None
    # design targets of the equation set
    pout_target: float = 0.78
    edge_ps: float = 50.0
    final_fanout: float = 4.9
    xfp_series: float = 0.5
    xfn_series: float = 1.9
    taper: float = 4.0
    beta: float = 2.0
    pair_ratio: float = 3.5
    cin_max_ff: float = 5.0
    hold_um: float = 0.3
    latch_um: float = 0.3
    late_taper: float = 16.0
    keeper_margin: float = 5.0
    keeper_budget_na: float = 80.0
    leak_margin: float = 0.9
    lone_leak_na: float = 10.0
    split_band: float = 0.08
    load_time_constants: float = 3.0
    finger_um: float = 5.0
    rms_margin: float = 1.2
    # the keeper and MP's length, when held by --set; otherwise the sizing picks the keeper from the characterised shapes
    # and draws MP at the shortest length
    keeper_w: float = None
    keeper_l: float = None
    keeper_count: int = None
    mp_length: float = None
    # the bounds of the variables that the refinement searches: the targets of the equation set, the keeper's diode
    # shape and count and MP's length. The records of tests/cases/records/range/ stand at each bound, and the layout
    # generator places them all. MP stops at 0.25 um: at 0.5 um the final stages that its gate area needs leave no
    # length at which XE2_P, which holds the supply alone when parked, stays within its leakage share.
    search: tuple = (("pout_target", 0.76, 0.86), ("final_fanout", 3.0, 8.0), ("xfp_series", 0.3, 1.0),
                     ("xfn_series", 1.0, 3.0), ("taper", 3.0, 6.0), ("keeper_w", 0.5, 2.0), ("keeper_l", 0.5, 1.0),
                     ("keeper_count", 2, 4), ("mp_length", 0.13, 0.25))
    # wiring allowance from an extraction of a generated layout
    wire_ff: float = 4.0
    wire_fraction: float = 0.1
    out_wire_ff: float = 80.0
    # another operating condition, another record or another folder for the views than the specification's, the
    # committed record's and build/KIT (the options --limits, --record and --to of the command line)
    limits_file: Path = None
    record_file: Path = None
    views_folder: Path = None

    @property
    def limits(self):
        return self.limits_file or ROOT / "signoff" / f"classd_{self.name}.limits.toml"

    @property
    def record(self):
        return self.record_file or ROOT / "designs" / self.name / "classd_unit.toml"

    @property
    def build(self):
        """The kit's build folder: its lock, the characterisation and the report's runs."""
        return ROOT / "build" / self.name

    @property
    def views(self):
        """The folder of the schematic netlist and the layout."""
        return self.views_folder or self.build

    @property
    def unsearched(self):
        """The same kit with every searched variable and held keeper at the kit's own value: what the characterisation
        runs with, so that a record sized with --set reads the same tables."""
        fields = {field.name: field for field in dataclasses.fields(self)}
        return dataclasses.replace(self, **{name: fields[name].default for name, _, _ in self.search})

    @property
    def elsewhere(self):
        """The same kit with the default paths, whatever this one was given."""
        return dataclasses.replace(self, limits_file=None, record_file=None, views_folder=None)

    def pdk_root(self):
        root = os.environ.get("PDK_ROOT")
        if not root or not Path(root, self.pdk).is_dir():
            raise KitError(f"PDK_ROOT must point at a folder that holds {self.pdk}")
        return Path(root)

    def model_lines(self, process, mismatch=False):
        """The model library and sections, as signoff loads them."""
        root = self.pdk_root()
        if self.name == "sg13g2":
            folder = root / "ihp-sg13g2/libs.tech/ngspice/models"
            end = "_mismatch" if mismatch else ""
            sections = {"MOSlv": f"mos_{process}{end}", "MOShv": f"mos_{process}{end}", "RES": f"res_typ{end}",
                        "CAP": f"cap_typ{end}", "HBT": f"hbt_typ{end}",
                        "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
            return [f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()] + \
                   [f".include {folder}/sg13g2_bondpad.lib"]
        raise KitError(f"no model library is described for {self.name}")

    def model_files(self):
        """Every file that the model lines and the start-up file make ngspice read, nested includes too.
        A .lib line names a whole file, so the set is the same at every process."""
        root = self.pdk_root()
        pending = [Path(line.split()[1]) for mismatch in (False, True) for line in self.model_lines("tt", mismatch)]
        pending += [root / path for path in self.osdi]
        found = []
        while pending:
            path = pending.pop()
            if path in found:
                continue
            if not path.is_file():
                raise KitError(f"{path} is missing from the kit")
            found.append(path)
            if path.suffix == ".osdi":
                continue
            for names in REFERENCE.findall(path.read_text(errors="replace")):
                name = next(name for name in names if name)
                pending.append(path.parent / name.strip("'\""))
        return sorted(found)

    def spiceinit(self):
        root = self.pdk_root()
        lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
        lines += [f"osdi '{root / path}'" for path in self.osdi]
        return "\n".join(lines) + "\n"


KITS = {
    "sg13g2": Kit(
        name="sg13g2", signoff_kit="ihp-sg13g2", pdk="ihp-sg13g2",
        nmos="sg13_lv_nmos", pmos="sg13_lv_pmos", lmin=0.13, wmin=0.15, grid=0.005,
        venv=".venvs/ihp", hdl21_package="ihp-hdl21", vmax=1.6,
        osdi=tuple(f"ihp-sg13g2/libs.tech/ngspice/osdi/{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")),
    ),
}


def kit(name):
    """The named kit. Any other name is refused before anything is written."""
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; the kits are: {', '.join(sorted(KITS))}")
    return KITS[name]
