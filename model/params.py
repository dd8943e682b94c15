"""The model's parameter contract: one JSON-able dict per corner, SI units throughout.

The model bench writes it from its own block measurements at the corner; `check(params)` raises
`ParamsError` on a missing key, a value that is not finite, or a list of the wrong shape. Every key:

    corner            str     corner name (tt, ss_hot, ff_cold)
    vdd               V       supply
    temp              degC    temperature
    f_ref             Hz      reference frequency (50e6)
    reference_dbc_hz  dBc/Hz  the reference's own phase noise, flat (-150, the specification's)

    filter.r1         ohm     R1 at the corner (measured)
    filter.c1, c2     F       C1 (in series with R1) and C2 (across VCTRL)
    filter.vref       V       VREF, where PRE holds VCTRL and C1
    filter.vrefh      V       VREFH, the second point of KCAL's count

    pump.icp_per_code A       Icp(code) = icp_per_code * (code + 1), fitted to the measured codes
    pump.codes        [int]   codes measured
    pump.icp          [A]     Icp measured at those codes
    pump.mismatch     1       signed worst (I_UP - I_DN) / Icp over the codes and VCTRL in use
    pump.mismatch_samples [1] tt: signed worst of each fixed-seed mismatch sample; else []
    pump.leak         A       into VCTRL with UP and DN off, signed
    pump.t_on         s       each switch's on-time in a locked cycle (the PFD's reset pulse)
    pump.zero         s       FB - REF where the net charge of a cycle is nil (loop's code, VCTRL)
    pump.early_offset s       EARLY's decision point minus the pump's zero
    pump.noise.f      [Hz]    frequencies of the pump's noise
    pump.noise.up, dn [A^2/Hz] single-sided output current noise of each source while it conducts

    ring.bands        [{code, f_vref (Hz), f_vrefh (Hz), f_vrefl (Hz), kvco (Hz/V near VREF)}], servo
                      settled, REF 50 %, over the bands that 0.80-1.00 GHz use; f_vrefl at
                      VREF - (VREFH - VREF), and kvco the chord from VREF to VREFH
    ring.duty         {"0.45": df, "0.55": df}: relative frequency shift at that REF duty against
                      50 %, same band and VCTRL
    ring.f_isf        Hz      ring frequency at which the ISF and node noise were taken
    ring.isf.phase    [K]     phases of the cycle, 0 <= phase < 1, increasing
    ring.isf.nodes    {name: {gamma: [K], qmax: C}}: a charge dq at phase x shifts the ring's
                      phase by gamma(x) * dq / qmax radians
    ring.node_noise.f [Hz]
    ring.node_noise.nodes {name: [K][len(f)] A^2/Hz}: noise current into the node at each phase's
                      bias point; every isf node has its noise and the reverse
    ring.current_gain 1       d ln f / d ln I of the ring's starving current
    ring.bias_noise.f [Hz]
    ring.bias_noise.sources {bias, mirror, vi, icomp: [1/Hz]}: relative noise of the ring's
                      current from each path, after its filters

    monitor.delta_rms s       per-update timing error (line jitter and comparison)
    monitor.gain      1       per-update servo gain (0 < gain < 2)
    monitor.ring_per_line 1   ring's fractional frequency change per fractional line-delay change
    monitor.ripple    1       settled ring's cycle-to-cycle fractional frequency ripple, peak to peak
    monitor.ripple_period int 1, or 2 when it alternates
    monitor.noise.f   [Hz]
    monitor.noise.rel [1/Hz]  the servo node's own noise as relative ring current noise

    divider.jitter_rms s      divider.delay s (DIVOUT behind the ring's counting edge)
    pfd.jitter_rms    s
    dtc.codes         [int]   increasing; dtc.delay [s] at each; dtc.lsb s; dtc.jitter_rms s
"""

import math

SECTIONS = {
    "": ["corner", "vdd", "temp", "f_ref", "reference_dbc_hz", "filter", "pump", "ring",
         "monitor", "divider", "pfd", "dtc"],
    "filter": ["r1", "c1", "c2", "vref", "vrefh"],
    "pump": ["icp_per_code", "codes", "icp", "mismatch", "mismatch_samples", "leak", "t_on",
             "zero", "early_offset", "noise"],
    "ring": ["bands", "duty", "f_isf", "isf", "node_noise", "current_gain", "bias_noise"],
    "monitor": ["delta_rms", "gain", "ring_per_line", "ripple", "ripple_period", "noise"],
    "divider": ["jitter_rms", "delay"],
    "pfd": ["jitter_rms"],
    "dtc": ["codes", "delay", "lsb", "jitter_rms"],
}
POSITIVE = ["f_ref", "vdd", "filter.r1", "filter.c1", "filter.c2", "pump.icp_per_code",
            "pump.t_on", "ring.f_isf", "ring.current_gain", "monitor.gain", "dtc.lsb"]
NONNEGATIVE = ["monitor.delta_rms", "monitor.ring_per_line", "monitor.ripple",
               "divider.jitter_rms", "divider.delay", "pfd.jitter_rms", "dtc.jitter_rms"]
BIAS_SOURCES = ["bias", "mirror", "vi", "icomp"]
DUTIES = ["0.45", "0.55"]


class ParamsError(ValueError):
    pass


def _get(params, path):
    node = params
    for key in path.split("."):
        if not isinstance(node, dict) or key not in node:
            raise ParamsError(f"missing key {path}")
        node = node[key]
    return node


def _number(value, path):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParamsError(f"{path} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ParamsError(f"{path} is not finite: {value!r}")
    return float(value)


def _vector(value, path, length=None, minimum=1):
    if not isinstance(value, (list, tuple)):
        raise ParamsError(f"{path} is not a list")
    if length is not None and len(value) != length:
        raise ParamsError(f"{path} has {len(value)} values, not {length}")
    if len(value) < minimum:
        raise ParamsError(f"{path} has {len(value)} values, fewer than {minimum}")
    return [_number(v, f"{path}[{i}]") for i, v in enumerate(value)]


def _increasing(values, path):
    if any(b <= a for a, b in zip(values, values[1:])):
        raise ParamsError(f"{path} is not strictly increasing")


def _spectrum(section, path, keys):
    f = _vector(_get(section, "f"), f"{path}.f", minimum=2)
    _increasing(f, f"{path}.f")
    if f[0] <= 0:
        raise ParamsError(f"{path}.f must be positive")
    for key in keys:
        s = _vector(_get(section, key), f"{path}.{key}", length=len(f))
        if min(s) < 0:
            raise ParamsError(f"{path}.{key} has a negative density")
    return len(f)


def check(params):
    """Raise ParamsError unless params holds every key of the contract, finite and well shaped."""
    if not isinstance(params, dict):
        raise ParamsError("params is not a dict")
    for section, keys in SECTIONS.items():
        node = params if not section else _get(params, section)
        if not isinstance(node, dict):
            raise ParamsError(f"{section} is not a dict")
        for key in keys:
            _get(node, key)
    if not isinstance(params["corner"], str):
        raise ParamsError("corner is not a string")
    for path in ["vdd", "temp", "f_ref", "reference_dbc_hz", "filter.vref", "filter.vrefh",
                 "pump.mismatch", "pump.leak", "pump.zero", "pump.early_offset"] + POSITIVE + NONNEGATIVE:
        value = _number(_get(params, path), path)
        if path in POSITIVE and value <= 0:
            raise ParamsError(f"{path} must be positive")
        if path in NONNEGATIVE and value < 0:
            raise ParamsError(f"{path} must not be negative")
    if params["filter"]["vrefh"] <= params["filter"]["vref"]:
        raise ParamsError("filter.vrefh must lie above filter.vref")

    pump = params["pump"]
    codes = _vector(pump["codes"], "pump.codes")
    _vector(pump["icp"], "pump.icp", length=len(codes))
    _vector(pump["mismatch_samples"], "pump.mismatch_samples", minimum=0)
    _spectrum(_get(pump, "noise"), "pump.noise", ["up", "dn"])

    ring = params["ring"]
    bands = ring["bands"]
    if not isinstance(bands, list) or not bands:
        raise ParamsError("ring.bands is not a non-empty list")
    for i, band in enumerate(bands):
        for key in ["code", "f_vref", "f_vrefh", "f_vrefl", "kvco"]:
            if _number(_get(band, key), f"ring.bands[{i}].{key}") <= 0 and key != "code":
                raise ParamsError(f"ring.bands[{i}].{key} must be positive")
        if not band["f_vrefl"] < band["f_vref"] < band["f_vrefh"]:
            raise ParamsError(f"ring.bands[{i}]: f does not rise with VCTRL")
    if not isinstance(ring["duty"], dict):
        raise ParamsError("ring.duty is not a dict")
    for key in DUTIES:
        if key not in ring["duty"]:
            raise ParamsError(f"missing key ring.duty.{key}")
        _number(ring["duty"][key], f"ring.duty.{key}")
    phase = _vector(_get(ring, "isf.phase"), "ring.isf.phase", minimum=4)
    _increasing(phase, "ring.isf.phase")
    if phase[0] < 0 or phase[-1] >= 1:
        raise ParamsError("ring.isf.phase must lie in 0..1")
    nodes = _get(ring, "isf.nodes")
    noise = _get(ring, "node_noise")
    nf = len(_vector(_get(noise, "f"), "ring.node_noise.f", minimum=2))
    _increasing(noise["f"], "ring.node_noise.f")
    noise_nodes = _get(noise, "nodes")
    if not isinstance(nodes, dict) or not nodes or not isinstance(noise_nodes, dict):
        raise ParamsError("ring.isf.nodes and ring.node_noise.nodes must be non-empty dicts")
    if set(nodes) != set(noise_nodes):
        raise ParamsError("ring.isf.nodes and ring.node_noise.nodes name different nodes")
    for name, node in nodes.items():
        _vector(_get(node, "gamma"), f"ring.isf.nodes.{name}.gamma", length=len(phase))
        if _number(_get(node, "qmax"), f"ring.isf.nodes.{name}.qmax") <= 0:
            raise ParamsError(f"ring.isf.nodes.{name}.qmax must be positive")
        rows = noise_nodes[name]
        if not isinstance(rows, list) or len(rows) != len(phase):
            raise ParamsError(f"ring.node_noise.nodes.{name} needs one row per isf phase")
        for k, row in enumerate(rows):
            if min(_vector(row, f"ring.node_noise.nodes.{name}[{k}]", length=nf)) < 0:
                raise ParamsError(f"ring.node_noise.nodes.{name}[{k}] has a negative density")
    bias = _get(ring, "bias_noise")
    _get(bias, "sources")
    f_bias = _vector(_get(bias, "f"), "ring.bias_noise.f", minimum=2)
    _increasing(f_bias, "ring.bias_noise.f")
    for key in BIAS_SOURCES:
        s = _vector(_get(bias["sources"], key), f"ring.bias_noise.sources.{key}", length=len(f_bias))
        if min(s) < 0:
            raise ParamsError(f"ring.bias_noise.sources.{key} has a negative density")

    monitor = params["monitor"]
    if not 0 < monitor["gain"] < 2:
        raise ParamsError("monitor.gain must lie in 0..2 for a stable servo")
    if monitor["ripple_period"] not in (1, 2):
        raise ParamsError("monitor.ripple_period must be 1 or 2")
    _spectrum(_get(monitor, "noise"), "monitor.noise", ["rel"])

    dtc = params["dtc"]
    dcodes = _vector(dtc["codes"], "dtc.codes", minimum=2)
    if any(c != int(c) for c in dcodes):
        raise ParamsError("dtc.codes must be integers")
    _increasing(dcodes, "dtc.codes")
    _vector(dtc["delay"], "dtc.delay", length=len(dcodes))
    return params


def covers(params, f_lo, f_hi):
    """Raise unless every noise table spans f_lo..f_hi (the model does not extrapolate)."""
    tables = {"pump.noise": params["pump"]["noise"]["f"],
              "ring.node_noise": params["ring"]["node_noise"]["f"],
              "ring.bias_noise": params["ring"]["bias_noise"]["f"],
              "monitor.noise": params["monitor"]["noise"]["f"]}
    for path, f in tables.items():
        if f[0] > f_lo or f[-1] < f_hi:
            raise ParamsError(f"{path}.f spans {f[0]:g}..{f[-1]:g} Hz, not {f_lo:g}..{f_hi:g}")
