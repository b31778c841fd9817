import os
import tomllib
from pathlib import Path

from .spice import ROOT, pdk_root

LEAVES = ["tx_mux4", "tx_pod", "tx_replica", "dcdl", "rx_preamp", "rx_gain", "rx_squarer", "rx_slicer",
          "rx_div", "cal_comp", "cal_dac", "vref_dac", "rx_bias"]
MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

# crossings of the specification's ranges, run outside sign-off
CROSSED = {"ss_cold": ("ss", {"temp": 0}),
           "ff_hot_low": ("ff", {"temp": 100, "vdd": 0.665}),
           "ss_passives_low": ("ss", {"rscale": 0.85, "cscale": 0.85}),
           "ff_passives_high": ("ff", {"rscale": 1.15, "cscale": 1.15})}


class Corner:
    """The corner of a run: signoff's own header and netlist when it runs the
    bench, else the same lines made from the locked corner table."""

    def __init__(self, name=None, wires=None, folder=None):
        self.folder = Path(folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run")
        self.folder.mkdir(parents=True, exist_ok=True)
        if os.environ.get("SIGNOFF_HEADER"):
            self.name = os.environ["SIGNOFF_CORNER"]
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.process = os.environ["SIGNOFF_PROCESS"]
            self.params = {key: os.environ["SIGNOFF_" + key.upper()]
                           for key in ("rscale", "cscale", "cwire", "wires")}
            self.seed = os.environ.get("SIGNOFF_SEED") or None
            return
        self.name = name or "tt"
        table = tomllib.loads((ROOT / "signoff" / "dunstrobe.limits.toml").read_text())
        base, moved = CROSSED.get(self.name, (self.name, {}))
        entry = next((c for c in table["corner"] if c["name"] == base), None)
        if entry is None:
            raise ValueError(f"unknown corner {self.name}")
        entry = dict(entry, params=dict(entry["params"]))
        for key, value in moved.items():
            if key in entry["params"]:
                entry["params"][key] = value
            else:
                entry[key] = value
        self.vdd = float(entry["vdd"])
        self.temp = float(entry["temp"])
        self.process = entry["process"]
        self.params = {key: str(value) for key, value in entry["params"].items()}
        if wires is not None:
            self.params["wires"] = str(wires)
        self.seed = None
        pdk = pdk_root()
        lines = [f"* {self.name}",
                 f".include {pdk}/asap7/models/ngspice/{MODEL_FILES[self.process]}",
                 f".temp {self.temp:g}", f".param vdd={self.vdd:g}"]
        lines += [f".param {key}={value}" for key, value in self.params.items()]
        self.header = "\n".join(lines) + "\n"
        self.netlist = "".join((ROOT / "analog" / f"{leaf}.sp").read_text() + "\n"
                               for leaf in LEAVES if (ROOT / "analog" / f"{leaf}.sp").exists())

    @property
    def wires(self):
        return float(self.params["wires"])

    def preamble(self):
        """Header and leaf cells, as the first lines of a deck after its title."""
        return self.header + "\n" + self.netlist + "\n"
