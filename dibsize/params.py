import math
import re
from dataclasses import dataclass
from pathlib import Path


class ParamError(ValueError):
    pass


@dataclass(frozen=True)
class Range:
    device: str
    quantity: str
    low: float
    high: float
    whole: bool = False


# kit ranges: the model bins and the magic device generators' limits
RANGES = {
    "pass_w_finger": Range("pfet_g5v0d10v5", "finger width (um)", 0.42, 100),
    "pass_l": Range("pfet_g5v0d10v5", "length (um)", 0.5, 20),
    "pass_fingers": Range("pfet_g5v0d10v5", "fingers", 1, 400, whole=True),
    "divider_w": Range("res_high_po_2p85", "width (um)", 2.85, 2.85),
    "divider_top_l": Range("res_high_po_2p85", "length (um)", 0.5, 500),
    "divider_bottom_l": Range("res_high_po_2p85", "length (um)", 0.5, 500),
    "cout_w": Range("cap_mim_m3_1", "width (um)", 2, 30),
    "cout_l": Range("cap_mim_m3_1", "length (um)", 2, 30),
    "cout_columns": Range("cap_mim_m3_1", "columns", 1, 64, whole=True),
    "cout_rows": Range("cap_mim_m3_1", "rows", 1, 64, whole=True),
    "lna_w_finger": Range("nfet_01v8", "finger width (um)", 0.42, 100),
    "lna_l": Range("nfet_01v8", "length (um)", 0.15, 20),
    "lna_fingers": Range("nfet_01v8", "fingers", 1, 400, whole=True),
    "lna_tail_l": Range("nfet_01v8", "length (um)", 0.15, 20),
    "lna_tail_fingers": Range("nfet_01v8", "fingers", 1, 400, whole=True),
    "lna_ref_fingers": Range("nfet_01v8", "fingers", 1, 400, whole=True),
    "lna_load_w": Range("res_xhigh_po_1p41", "width (um)", 1.41, 1.41),
    "lna_load_l": Range("res_xhigh_po_1p41", "length (um)", 0.5, 500),
    "bg_mirror_l": Range("pfet_g5v0d10v5", "length (um)", 0.5, 20),
    "bg_mirror_fingers": Range("pfet_g5v0d10v5", "fingers", 1, 400, whole=True),
    "bg_cascode_l": Range("pfet_g5v0d10v5", "length (um)", 0.5, 20),
    "bg_pair_l": Range("pfet_g5v0d10v5", "length (um)", 0.5, 20),
    "bg_pair_fingers": Range("pfet_g5v0d10v5", "fingers", 1, 400, whole=True),
    "bg_load_l": Range("nfet_g5v0d10v5", "length (um)", 0.5, 20),
    # The second stage is drawn with twice the load's fingers.
    "bg_load_fingers": Range("nfet_g5v0d10v5", "fingers", 1, 200, whole=True),
    # Magic's res_high_po generator sets no longest length. The bandgap's resistors run to several
    # millimetres, so they are bounded at 10 mm rather than at the 500 um of a divider unit.
    "bg_source_l": Range("res_high_po_0p69", "length (um)", 0.5, 10000),
    "bg_load_source_l": Range("res_high_po_0p69", "length (um)", 0.5, 10000),
    "bg_r1_l": Range("res_high_po_0p69", "length (um)", 0.5, 10000),
    "bg_r2_l": Range("res_high_po_0p69", "length (um)", 0.5, 10000),
    "bg_r3_l": Range("res_high_po_0p69", "length (um)", 0.5, 10000),
    "bg_startup_l": Range("res_high_po_0p69", "length (um)", 0.5, 10000),
    "bg_filter_l": Range("res_high_po_0p35", "length (um)", 0.5, 10000),
    "bg_comp_cap_w": Range("cap_mim_m3_1", "width (um)", 2, 30),
    "bg_comp_cap_units": Range("cap_mim_m3_1", "units", 1, 64, whole=True),
    "bg_filter_cap_w": Range("cap_mim_m3_1", "width (um)", 2, 30),
    "bg_filter_cap_units": Range("cap_mim_m3_1", "units", 1, 64, whole=True),
    "ea_bias_l": Range("res_high_po_0p69", "length (um)", 0.5, 10000),
    "ea_bias_mirror_l": Range("pfet_g5v0d10v5", "length (um)", 0.5, 20),
    "ea_bias_fingers": Range("pfet_g5v0d10v5", "fingers", 1, 400, whole=True),
    "ea_bias_cap_side": Range("cap_mim_m3_1", "width (um)", 2, 30),
    "ea_start_l": Range("nfet_g5v0d10v5", "length (um)", 0.5, 20),
    "ea_start_w": Range("nfet_g5v0d10v5", "width (um)", 0.42, 100),
    "ea_ota_l": Range("nfet_g5v0d10v5", "length (um)", 0.5, 20),
    "ea_unit_l": Range("nfet_g5v0d10v5", "length (um)", 0.5, 20),
    "ea_diode_fingers": Range("nfet_g5v0d10v5", "fingers", 1, 400, whole=True),
    "ea_casbias_w": Range("nfet_g5v0d10v5", "width (um)", 0.42, 100),
    "ea_casbias_l": Range("nfet_g5v0d10v5", "length (um)", 0.5, 20),
    "ea_tail_fingers": Range("nfet_g5v0d10v5", "fingers", 1, 400, whole=True),
    "ea_pair_l": Range("nfet_g5v0d10v5", "length (um)", 0.5, 20),
    "ea_pair_fingers": Range("nfet_g5v0d10v5", "fingers", 1, 400, whole=True),
    "ea_cascode_l": Range("nfet_g5v0d10v5", "length (um)", 0.5, 20),
    "ea_cascode_fingers": Range("nfet_g5v0d10v5", "fingers", 1, 400, whole=True),
    "ea_load_l": Range("pfet_g5v0d10v5", "length (um)", 0.5, 20),
    "ea_load_fingers": Range("pfet_g5v0d10v5", "fingers", 1, 400, whole=True),
    "ea_load_cascode_l": Range("pfet_g5v0d10v5", "length (um)", 0.5, 20),
    "ea_load_cascode_fingers": Range("pfet_g5v0d10v5", "fingers", 1, 400, whole=True),
    "ea_load_bias_fingers": Range("pfet_g5v0d10v5", "fingers", 1, 400, whole=True),
    "ea_load_bias_l": Range("res_high_po_0p69", "length (um)", 0.5, 10000),
    "ea_extra_fingers": Range("nfet_g5v0d10v5", "fingers", 1, 400, whole=True),
    "ea_comp_side": Range("cap_mim_m3_1", "width (um)", 2, 30),
    "ea_comp_units": Range("cap_mim_m3_1", "units", 1, 64, whole=True),
    "ea_nodea_side": Range("cap_mim_m3_1", "width (um)", 2, 30),
    "ea_nodea_units": Range("cap_mim_m3_1", "units", 1, 64, whole=True),
    "ea_stage_l": Range("pfet_g5v0d10v5", "length (um)", 0.5, 20),
    "ea_stage_fingers": Range("pfet_g5v0d10v5", "fingers", 1, 400, whole=True),
    "ea_mirror_l": Range("nfet_g5v0d10v5", "length (um)", 0.5, 20),
    "ea_mirror_fingers": Range("nfet_g5v0d10v5", "fingers", 1, 400, whole=True),
    "ea_bleed_fingers": Range("nfet_g5v0d10v5", "fingers", 1, 400, whole=True),
    "ea_driver_fingers": Range("pfet_g5v0d10v5", "fingers", 1, 400, whole=True),
    "ea_replica_l": Range("pfet_g5v0d10v5", "length (um)", 0.5, 20),
    "ea_replica_fingers": Range("pfet_g5v0d10v5", "fingers", 1, 400, whole=True),
    "ea_replica_source_l": Range("res_high_po_0p69", "length (um)", 0.5, 10000),
    "ea_level_fingers": Range("nfet_g5v0d10v5", "fingers", 1, 400, whole=True),
    "ea_boost_lead_l": Range("res_high_po_0p69", "length (um)", 0.5, 10000),
    "ea_boost_lead_side": Range("cap_mim_m3_1", "width (um)", 2, 30),
    "ea_boost_pair_l": Range("nfet_g5v0d10v5", "length (um)", 0.5, 20),
    "ea_boost_fb_fingers": Range("nfet_g5v0d10v5", "fingers", 1, 400, whole=True),
    "ea_boost_ref_fingers": Range("nfet_g5v0d10v5", "fingers", 1, 400, whole=True),
    "ea_boost_tail_l": Range("res_high_po_0p69", "length (um)", 0.5, 10000),
    "ea_boost_mirror_l": Range("pfet_g5v0d10v5", "length (um)", 0.5, 20),
    "ea_boost_clamp_w": Range("nfet_g5v0d10v5", "width (um)", 0.42, 100),
    "ea_boost_clamp_l": Range("nfet_g5v0d10v5", "length (um)", 0.5, 20),
    "ea_boost_switch_l": Range("nfet_g5v0d10v5", "length (um)", 0.5, 20),
    "ea_boost_load_w": Range("pfet_g5v0d10v5", "width (um)", 0.42, 100),
    "ea_boost_load_l": Range("pfet_g5v0d10v5", "length (um)", 0.5, 20),
    "ea_boost_out_l": Range("pfet_g5v0d10v5", "length (um)", 0.5, 20),
    "ea_boost_outdiode_w": Range("pfet_g5v0d10v5", "width (um)", 0.42, 100),
    "ea_boost_out_w": Range("pfet_g5v0d10v5", "width (um)", 0.42, 100),
    "ea_boost_drawn": Range("ldo_erroramp", "boost drawn, 0 or 1", 0, 1, whole=True),
}

PARAM_LINE = re.compile(r"^\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


def number(text):
    if not NUMBER.match(text):
        raise ParamError(f"not a number: {text!r}")
    return float(text)


def check_range(name, value):
    limit = RANGES.get(name)
    if limit is None:
        raise ParamError(f"{name}: no device range is known for this parameter")
    if not math.isfinite(value) or not limit.low <= value <= limit.high:
        raise ParamError(f"{name} = {value:g} is outside the {limit.quantity} range "
                         f"{limit.low:g} to {limit.high:g} of {limit.device}")
    if limit.whole and value != int(value):
        raise ParamError(f"{name} = {value:g} must be a whole number of {limit.quantity}")


def read_params(path):
    path = Path(path)
    if not path.is_file():
        raise ParamError(f"{path}: parameter include not found")
    params = {}
    for number_, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        match = PARAM_LINE.match(line)
        if not match:
            raise ParamError(f"{path}:{number_}: not a '.param name = value' line: {raw!r}")
        name, text = match.group(1).lower(), match.group(2)
        if name in params:
            raise ParamError(f"{path}:{number_}: {name} is set twice")
        try:
            value = number(text)
            check_range(name, value)
        except ParamError as error:
            raise ParamError(f"{path}:{number_}: {error}") from None
        params[name] = value
    if not params:
        raise ParamError(f"{path}: no .param lines")
    return params


def tcl(params):
    return "".join(f"set {name} {value:g}\n" for name, value in params.items())
