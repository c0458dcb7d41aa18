"""kagres behavioural model: the loop of architecture section 1 from the blocks of section 7."""
from .blocks import POLARITY, VDDA_RIPPLE_HZ, VDDA_RIPPLE_V, comparator, dac, delay_cell
from .loop import AMP, FS, FULL_SCALE, N_POINTS, modulator, peak, replay, tone, tone_bin
from .params import ParamsError, clip_level, clip_params, flat_curve, gain_at_zero, ideal_params, load_params, validate_params
from .noise import inband_input_noise_v2, thermal_snr_db
from .record import RecordError, agreement, load_record
from .spectrum import BAND, sndr

__all__ = ["POLARITY", "VDDA_RIPPLE_HZ", "VDDA_RIPPLE_V", "comparator", "dac", "delay_cell",
           "AMP", "FS", "FULL_SCALE", "N_POINTS", "modulator", "peak", "replay", "tone", "tone_bin",
           "ParamsError", "clip_level", "clip_params", "flat_curve", "gain_at_zero", "ideal_params", "load_params", "validate_params", "RecordError", "agreement", "load_record", "BAND", "sndr",
           "inband_input_noise_v2", "thermal_snr_db"]
