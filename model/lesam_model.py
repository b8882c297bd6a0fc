"""Behavioural model of the LESAM reading, built from block-simulation results.

reading = gain * shift + offset - correction(code)
correction(code) = (31.5 - code) * step - inl(code), plus the centring unit (half a step) in a search
drift = stored code + 16 - found code of a reading, whose segment lowers the reading by 16 steps
ripple = ripple at the low-pass input * low-pass attenuation at 2 MHz
noise = .noise of the extractors, DAC and filters, with the reference current's noise in quadrature
"""

import json
import math
from pathlib import Path

CODES = 64
MID_CODE = (CODES - 1) / 2
NOISE_CODES = (0, 32, 63)
SEARCH_BITS = 6
READ_SEGMENT_CODES = 16
DRIFT_BITS = 7

SCALARS = {
    "core_slope": "d(OUT_S - OUT_T)/d(shift) of the core on its fixture, 0 to 30 mV",
    "core_vsg_v": "VSG of the sense device at its bias",
    "lpf_dc_gain": "low-pass gain at 10 Hz, linear",
    "lpf_corner_khz": "low-pass -3 dB frequency",
    "lpf_att_2mhz_db": "low-pass attenuation at 2 MHz against its dc gain",
    "offset_mv": "reading with no shift and no trim correction, real bias",
    "step_mv": "trim step with the real bias",
    "dac_centring_mv": "reading change when the centring unit is on, bias fixture",
    "ripple_in_mv": "peak-to-peak ripple at the low-pass input (OUT_S or OUT_T, larger)",
    "r_t_ohm": "one R_T segment",
    "noise_code0_uv": ".noise of VOUT - VREP at code 0, rms over the band",
    "noise_code32_uv": ".noise of VOUT - VREP at code 32, rms over the band",
    "noise_code63_uv": ".noise of VOUT - VREP at code 63, rms over the band",
    "noise_poly_uv": "share of the poly resistors in the code 32 noise, rms",
    "noise_low_hz": "lower edge of the noise band",
    "noise_high_hz": "upper edge of the noise band",
    "db_noise_per_rthz": "relative noise density of the DAC unit current from its reference resistor",
    "i0_noise_per_rthz": "relative noise density of I0 from the switched-capacitor resistor",
    "i0_sensitivity_mv": "reading change for a unit relative change of I0 (NB and PB)",
}
LISTS = {
    "dac_fixture_mv": "reading at every code on the bias fixture, code 0 first",
}


class ModelError(Exception):
    pass


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"parameter {name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ModelError(f"parameter {name} is not finite: {value!r}")
    return float(value)


def check_parameters(raw):
    if not isinstance(raw, dict):
        raise ModelError("parameters must be a JSON object")
    params = {}
    for name in SCALARS:
        if name not in raw:
            raise ModelError(f"missing parameter {name} ({SCALARS[name]})")
        params[name] = _number(name, raw[name])
    for name in LISTS:
        if name not in raw:
            raise ModelError(f"missing parameter {name} ({LISTS[name]})")
        values = raw[name]
        if not isinstance(values, list) or len(values) != CODES:
            raise ModelError(f"parameter {name} must list {CODES} values")
        params[name] = [_number(f"{name}[{index}]", value) for index, value in enumerate(values)]
    for name in ("step_mv", "r_t_ohm", "lpf_dc_gain", "lpf_corner_khz", "noise_high_hz"):
        if params[name] <= 0:
            raise ModelError(f"parameter {name} must be positive: {params[name]}")
    if params["noise_low_hz"] <= 0 or params["noise_low_hz"] >= params["noise_high_hz"]:
        raise ModelError("noise band must run upward from a positive frequency")
    fixture_span = params["dac_fixture_mv"][-1] - params["dac_fixture_mv"][0]
    if fixture_span <= 0:
        raise ModelError("fixture readings do not rise with the code")
    return params


def load_parameters(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read parameters: {error}")
    try:
        raw = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON: {error}")
    return check_parameters(raw)


class Lesam:
    def __init__(self, params):
        self.params = check_parameters(params)
        p = self.params

        self.gain = p["core_slope"] * p["lpf_dc_gain"]
        self.offset_mv = p["offset_mv"]
        self.step_mv = p["step_mv"]

        # fixture shape, scaled to the step of the real bias
        fixture = p["dac_fixture_mv"]
        fixture_step = (fixture[-1] - fixture[0]) / (CODES - 1)
        scale = self.step_mv / fixture_step
        self.fixture_step_mv = fixture_step
        self.inl_mv = [(fixture[code] - fixture[0] - code * fixture_step) * scale for code in range(CODES)]
        self.centring_mv = p["dac_centring_mv"] * scale

    def correction_mv(self, code, centring=False):
        if not isinstance(code, int) or not 0 <= code < CODES:
            raise ModelError(f"code {code!r} outside 0 to {CODES - 1}")
        correction = (MID_CODE - code) * self.step_mv - self.inl_mv[code]
        if centring:
            correction -= self.centring_mv
        return correction

    def reading_mv(self, shift_mv, code, offset_mv=None, centring=False):
        offset = self.offset_mv if offset_mv is None else offset_mv
        return self.gain * shift_mv + offset - self.correction_mv(code, centring)

    def span_mv(self):
        return self.correction_mv(0) - self.correction_mv(CODES - 1)

    def trim(self, offset_mv, comparator_offset_mv=0.0):
        return self.search(0.0, offset_mv, comparator_offset_mv)

    def search(self, shift_mv, offset_mv=None, comparator_offset_mv=0.0, segment=False):
        """Successive approximation as the logic runs it: the trial bit is cleared when VOUT is above VREP."""
        lowered = READ_SEGMENT_CODES * self.step_mv if segment else 0.0
        code = 1 << (SEARCH_BITS - 1)
        for bit in range(SEARCH_BITS - 1, -1, -1):
            seen = self.reading_mv(shift_mv, code, offset_mv, centring=True) - lowered + comparator_offset_mv
            if seen > 0:
                code &= ~(1 << bit)
            if bit > 0:
                code |= 1 << (bit - 1)
        return code

    def read(self, shift_mv, stored_code, offset_mv=None, comparator_offset_mv=0.0):
        """DRIFT and RANGE of a reading taken against the stored code."""
        found = self.search(shift_mv, offset_mv, comparator_offset_mv, segment=True)
        drift = stored_code + READ_SEGMENT_CODES - found
        low, high = -(1 << (DRIFT_BITS - 1)), (1 << (DRIFT_BITS - 1)) - 1
        clipped = min(max(drift, low), high)
        return clipped, found in (0, CODES - 1) or clipped != drift

    def ripple_mv(self):
        return self.params["ripple_in_mv"] * 10 ** (-self.params["lpf_att_2mhz_db"] / 20)

    def reference_noise_uv(self, code):
        p = self.params
        band = math.sqrt(p["noise_high_hz"] - p["noise_low_hz"])
        from_db = abs(code - MID_CODE) * self.step_mv * p["db_noise_per_rthz"]
        from_i0 = abs(p["i0_sensitivity_mv"]) * p["i0_noise_per_rthz"]
        return 1e3 * math.hypot(from_db, from_i0) * band

    def noise_uv(self, code):
        if code not in NOISE_CODES:
            raise ModelError(f".noise was run at codes {NOISE_CODES}, not {code}")
        simulated = self.params[f"noise_code{code}_uv"]
        return math.hypot(simulated, self.reference_noise_uv(code))

    def worst_noise(self):
        return max((self.noise_uv(code), code) for code in NOISE_CODES)


def reference_noise_densities(step_mv, r_t_ohm, temp_c, req_ohm=10e6):
    """Relative noise densities of the DAC unit current and of I0, from their reference resistors.

    The DAC reference is fifteen R_T segments carrying n UT ln 8, which equals 60 steps
    (step = n UT ln 8 R_T / (4 R2)), and I0 = n UT ln 32 / Req, which is 100 steps.
    """
    boltzmann = 1.380649e-23
    kelvin = temp_c + 273.15
    step = step_mv * 1e-3
    r2 = 15 * r_t_ohm
    db = math.sqrt(4 * boltzmann * kelvin * r2) / (60 * step)
    i0 = math.sqrt(4 * boltzmann * kelvin * req_ohm) / (100 * step)
    return db, i0
