# Parameter file of the model

import numpy as np

# Names, with the count of values each takes (0: any count)
SCALARS = ["fref", "vdd", "vmid", "n_jitter", "icp", "idn", "t_reset", "t_fdiv_delay",
           "iu", "tw", "dac_q_vt_slope", "trim_step", "trim_unity", "f_vt_band", "ct",
           "r", "c1", "c2", "r3", "c3", "rl", "cmp_sigma", "cmp_trim_step",
           "cmp_resid_3sigma", "cmp_resid_mean", "s_icp", "s_dac", "vco_l1m", "vco_fc", "isf_rms",
           "div_jitter", "ref_floor", "temp", "q_steer", "seed", "trim_tau",
           "edge_ref", "edge_div", "cmp_noise", "dac_lo_vt", "dac_lo_scale", "dac_hi_vt",
           "dac_hi_scale", "linear_part"]
LISTS = {"dac_q_bits": 6, "dac_q_bow": 0, "band_f": 16, "kvco_vt": 0, "f_vt": 0,
         "noise_f": 0, "noise_up": 0, "noise_dn": 0, "noise_dac": 0, "noise_bias": 0,
         "dac_lo_bow": 0, "dac_hi_bow": 0}
# Names a file may leave out: without the spectra the pump and DAC lines take s_icp and s_dac;
# the edges' and comparator's parts are for the record; the DAC's change with the pump node
# comes from the maps at the window's ends or, without them, from dac_q_vt_slope
SPECTRA = ["noise_f", "noise_up", "noise_dn", "noise_dac", "noise_bias"]
ENDS = ["dac_lo_vt", "dac_lo_scale", "dac_lo_bow", "dac_hi_vt", "dac_hi_scale", "dac_hi_bow"]
OPTIONAL = SPECTRA + ENDS + ["edge_ref", "edge_div", "cmp_noise", "dac_q_vt_slope", "linear_part"]
DEFAULTS = {"temp": 27.0, "q_steer": 0.0, "seed": 1.0, "cmp_resid_mean": 0.0}
# The names the event-driven step takes (--step): the model bench's linear part holds these
STEP = ["fref", "vdd", "vmid", "n_jitter", "icp", "idn", "t_reset", "t_fdiv_delay", "tw",
        "dac_q_bits", "dac_q_bow", "trim_step", "trim_unity", "trim_tau", "f_vt_band", "band_f",
        "f_vt", "kvco_vt", "ct", "r", "c1", "c2", "r3", "c3", "rl"]


class ParamError(Exception):
    pass


def read(path, names=None):
    """Read a parameter file into a dict; every name of the list (or of names) must be there."""
    p = {}
    with open(path) as fh:
        for num, line in enumerate(fh, 1):
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            if "=" not in line:
                raise ParamError(f"{path}:{num}: no '=' in '{line}'")
            name, value = (s.strip() for s in line.split("=", 1))
            if name not in SCALARS and name not in LISTS:
                raise ParamError(f"{path}:{num}: unknown parameter '{name}'")
            try:
                vals = [float(v) for v in value.split()]
            except ValueError:
                raise ParamError(f"{path}:{num}: not a number in '{value}'")
            if name in SCALARS:
                if len(vals) != 1:
                    raise ParamError(f"{path}:{num}: '{name}' takes one value")
                p[name] = vals[0]
            else:
                p[name] = np.array(vals)
    for name, val in DEFAULTS.items():
        p.setdefault(name, val)
    # The linear part (the model bench with MODEL_PART=linear) serves the step alone
    if p.get("linear_part") and names is None:
        raise ParamError(f"{path}: the model bench's linear part (MODEL_PART=linear) holds no "
                         "figures for the rows: only --step runs on it")
    need = names if names is not None else [n for n in SCALARS + list(LISTS) if n not in OPTIONAL]
    missing = [n for n in need if n not in p]
    if missing:
        raise ParamError(f"{path}: missing {' '.join(missing)}")
    for name, count in LISTS.items():
        if name in p and count and len(p[name]) != count:
            raise ParamError(f"{path}: '{name}' takes {count} values, not {len(p[name])}")
    # Bow: a0 a2 a3, and a4 a5 .. when given
    for name in ("dac_q_bow", "dac_lo_bow", "dac_hi_bow"):
        if name in p and len(p[name]) < 3:
            raise ParamError(f"{path}: '{name}' takes a0 a2 a3 at least, not {len(p[name])} values")
    # The window's ends: all six or none; for the rows, the ends or the slope
    ends = [n for n in ENDS if n in p]
    if ends and len(ends) != len(ENDS):
        raise ParamError(f"{path}: the DAC maps at the window's ends need all of {' '.join(ENDS)}")
    if ends and not p["dac_lo_vt"] < p["vmid"] < p["dac_hi_vt"]:
        raise ParamError(f"{path}: the ends' tunes {p['dac_lo_vt']}, {p['dac_hi_vt']} V do not "
                         f"hold vmid {p['vmid']} V between them")
    if names is None and not ends and "dac_q_vt_slope" not in p:
        raise ParamError(f"{path}: the DAC's change with the pump node needs the maps at the "
                         "window's ends or dac_q_vt_slope")
    # Spectra: all four or none, one value a frequency
    spectra = [n for n in SPECTRA if n in p]
    if spectra and len(spectra) != len(SPECTRA):
        raise ParamError(f"{path}: the noise spectra need all of {' '.join(SPECTRA)}")
    for name in spectra:
        if len(p[name]) != len(p["noise_f"]) or len(p[name]) < 2:
            raise ParamError(f"{path}: '{name}' takes one value a frequency of noise_f")
    # Pairs: vt then value
    for name in ("kvco_vt", "f_vt"):
        if name not in p:
            continue
        if len(p[name]) < 4 or len(p[name]) % 2:
            raise ParamError(f"{path}: '{name}' takes pairs 'vt value', two at least")
        pairs = p[name].reshape(-1, 2)
        pairs = pairs[np.argsort(pairs[:, 0])]
        p[name + "_v"], p[name + "_y"] = pairs[:, 0], pairs[:, 1]
    return p
