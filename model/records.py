"""Figures of recorded signoff runs, read back for the datasheet's curves and the noise attempts."""

import re
import sys
from pathlib import Path

from model import predict

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from measure import parse_figures  # noqa: E402

FIGURE_LINE = re.compile(r"^[A-Za-z_]\w* = \S+$")


def figures_of(folder):
    """Every name = number line that a run printed, from its deck, its post script or its command."""
    lines = []
    for name in ("run.log", "post.log", "command.log"):
        path = Path(folder) / name
        if path.exists():
            lines += [line.strip() for line in path.read_text().splitlines() if FIGURE_LINE.match(line.strip())]
    if not lines:
        raise ValueError(f"no figures in {folder}")
    return parse_figures("\n".join(lines))


def runs(spec, bench, corner):
    """Folders of one bench at one corner, nominal or each sample."""
    base = Path(spec) / bench
    found = sorted(path for path in base.glob(f"{corner}*")
                   if re.fullmatch(rf"{corner}(_sample_\d+)?", path.name))
    if not found:
        raise ValueError(f"no {bench} run at {corner} under {base}")
    return found


def circuit_from(figures):
    """The model's circuit from the figures that the model bench printed."""
    try:
        return predict.Circuit(
            unit_amps=figures["unit_ua"] * 1e-6,
            unit_sigma=figures["unit_sigma_pct"] / 100,
            conductance=1 / (figures["rout_meg"] * 1e6),
            load_ohm=figures["load_ohm"],
            offset_sigma_amps=figures["offset_sigma_na"] * 1e-9,
            decision_noise_amps=figures["decision_noise_na"] * 1e-9,
            glitch_up_coulombs=figures["glitch_up_fc"] * 1e-15,
            glitch_down_coulombs=figures["glitch_down_fc"] * 1e-15,
            unit_noise_density=figures["unit_noise_estimate_pa"] * 1e-12,
            gain_noise_density=figures["bias_noise_estimate_ppm"] * 1e-6,
        )
    except KeyError as error:
        raise ValueError(f"the model bench printed no {error}") from None
