"""Corner table of the macro, as in the locked limits, for hand-run decks."""

CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "hbt": "hbt_typ",
           "dio": "dio_tt", "vdd": 3.3, "dvdd": 1.2, "temp": 27},
    "slow_cold": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "hbt": "hbt_wcs",
                  "dio": "dio_ss", "vdd": 3.135, "dvdd": 1.08, "temp": 0},
    "fast_hot": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "hbt": "hbt_bcs",
                 "dio": "dio_ff", "vdd": 3.63, "dvdd": 1.32, "temp": 85},
}

# crossings that the specification's ranges allow, for design benches outside sign-off
CROSSED = {
    "fast_hot_low": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "hbt": "hbt_bcs",
                     "dio": "dio_ff", "vdd": 3.135, "dvdd": 1.08, "temp": 85},
    "slow_bcs": {"mos": "mos_ss", "res": "res_bcs", "cap": "cap_bcs", "hbt": "hbt_bcs",
                 "dio": "dio_ss", "vdd": 3.135, "dvdd": 1.08, "temp": 0},
    "fast_wcs": {"mos": "mos_ff", "res": "res_wcs", "cap": "cap_wcs", "hbt": "hbt_wcs",
                 "dio": "dio_ff", "vdd": 3.63, "dvdd": 1.32, "temp": 85},
}


def corner(name):
    table = {**CORNERS, **CROSSED}
    if name not in table:
        raise SystemExit(f"unknown corner '{name}', expected one of {', '.join(table)}")
    return table[name]


def header(name, models_dir, mismatch=False):
    """Model and parameter lines of one corner, as a deck header."""
    c = corner(name)
    suffix = "_mismatch" if mismatch else ""
    lines = [f"* corner {name}"]
    lines += [f".lib {models_dir}/cornerMOSlv.lib {c['mos']}{suffix}",
              f".lib {models_dir}/cornerMOShv.lib {c['mos']}{suffix}",
              f".lib {models_dir}/cornerRES.lib {c['res']}{suffix}",
              f".lib {models_dir}/cornerCAP.lib {c['cap']}{suffix}",
              f".lib {models_dir}/cornerHBT.lib {c['hbt']}{suffix}",
              f".lib {models_dir}/cornerDIO.lib {c['dio']}",
              f".temp {c['temp']}",
              f".param vdd={c['vdd']} dvdd={c['dvdd']}"]
    return "\n".join(lines) + "\n"
