# Parameter file of the model

import numpy as np

# Names, with the count of values each takes (0: any count)
SCALARS = ["fref", "vdd", "vmid", "n_jitter", "icp", "idn", "t_reset", "t_fdiv_delay",
           "iu", "tw", "dac_q_vt_slope", "trim_step", "trim_unity", "f_vt_band", "ct",
           "r", "c1", "c2", "r3", "c3", "rl", "cmp_sigma", "cmp_trim_step",
           "cmp_resid_3sigma", "cmp_resid_mean", "s_icp", "s_dac", "vco_l1m", "vco_fc", "isf_rms",
           "div_jitter", "ref_floor", "temp", "q_steer", "seed", "trim_tau",
           "edge_ref", "edge_div", "cmp_noise"]
LISTS = {"dac_q_bits": 6, "dac_q_bow": 0, "band_f": 16, "kvco_vt": 0, "f_vt": 0,
         "noise_f": 0, "noise_up": 0, "noise_dn": 0, "noise_dac": 0, "noise_bias": 0}
# Names a file may leave out: without the spectra the pump and DAC lines take s_icp and s_dac;
# the edges' and comparator's parts are for the record
SPECTRA = ["noise_f", "noise_up", "noise_dn", "noise_dac", "noise_bias"]
OPTIONAL = SPECTRA + ["edge_ref", "edge_div", "cmp_noise"]
DEFAULTS = {"temp": 27.0, "q_steer": 0.0, "seed": 1.0, "cmp_resid_mean": 0.0}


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
    need = names if names is not None else [n for n in SCALARS + list(LISTS) if n not in OPTIONAL]
    missing = [n for n in need if n not in p]
    if missing:
        raise ParamError(f"{path}: missing {' '.join(missing)}")
    for name, count in LISTS.items():
        if name in p and count and len(p[name]) != count:
            raise ParamError(f"{path}: '{name}' takes {count} values, not {len(p[name])}")
    # Bow: a0 a2 a3, and a4 a5 .. when given
    if "dac_q_bow" in p and len(p["dac_q_bow"]) < 3:
        raise ParamError(f"{path}: 'dac_q_bow' takes a0 a2 a3 at least, not {len(p['dac_q_bow'])} values")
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
