"""Four sites read one at a time through the shared LESAM readout.

Each site k has its own sense pair, so its own offset o_k, and its own stored code c_k, found by a
search with every sense device unstressed. Through the site switches its reading is

    reading_k = gain * shift_k + o_k - correction(c_k) + mux_mv(c_k)
    mux_mv(c) = mux_end_mv * (c - 31.5) / 31.5

where mux_end_mv is the switches' share of the reading at code 63 against code 32 (the four-site
reading less the one-site reading, from the ms_dc bench), taken as linear in the DAC current.

A site stressed for a fraction d_k of the time (its duty) collects d_k t of stress in a time t, and
its shift follows the DC law at that stress time, dVth_k(t) = dVth(d_k t) = d_k^(1/4) dVth(t) for
the t^(1/4) law. Recovery between stress periods is not credited, so the shift of a part stressed
part-time is an upper bound.
"""

from model.lesam_model import CODES, MID_CODE, Lesam, ModelError
from model.nbti import shift_v

SITES = 4


class Sites:
    def __init__(self, params, offsets_mv, mux_end_mv=0.0):
        if len(offsets_mv) != SITES:
            raise ModelError(f"{len(offsets_mv)} site offsets, {SITES} expected")
        self.single = Lesam(params)
        self.offsets_mv = [float(offset) for offset in offsets_mv]
        self.mux_end_mv = float(mux_end_mv)
        self.codes = [self.single.trim(offset) for offset in self.offsets_mv]

    def mux_mv(self, code):
        if not 0 <= code < CODES:
            raise ModelError(f"code {code!r} outside 0 to {CODES - 1}")
        return self.mux_end_mv * (code - MID_CODE) / MID_CODE

    def site(self, index):
        if not isinstance(index, int) or not 0 <= index < SITES:
            raise ModelError(f"site {index!r} outside 0 to {SITES - 1}")
        return index

    def reading_mv(self, index, shift_mv):
        index = self.site(index)
        code = self.codes[index]
        return self.single.reading_mv(shift_mv, code, self.offsets_mv[index]) + self.mux_mv(code)

    def drift(self, index, shift_mv):
        """DRIFT and RANGE of a digital reading of the site against its stored code."""
        index = self.site(index)
        return self.single.read(shift_mv, self.codes[index], self.offsets_mv[index])


def duty_shift_mv(time_s, duty, vgs_v, vth_v, temp_c, tox_nm):
    """Shift of a sense device stressed for the fraction duty of time_s, under the DC law."""
    if not 0 < duty <= 1:
        raise ModelError(f"stress duty {duty!r} outside (0, 1]")
    return 1e3 * shift_v(duty * time_s, vgs_v, vth_v, temp_c, tox_nm)
