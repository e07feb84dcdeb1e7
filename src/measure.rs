//! Threshold crossings, delay, slew and charge on sampled waveforms.
