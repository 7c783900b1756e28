// placeholder typical card, replaced by make model-cards
parameter real vt = 0.9;
parameter real knee = 0.0517;
parameter real overdrive_half = 0.4;
parameter real base = 1.2e-9;
parameter real step = 0.08e-9;
parameter real lsb_step = 0.066e-9;
parameter real bend = -0.0005e-9;
parameter real tune = 0.68e-9;
parameter real tune_step = 0.058e-9;
parameter real start_ns = 3;
parameter real supply_current = 1.9e-3;
parameter real clamp_ratio = 0.333;
parameter real clamp_resistance = 6e3;
parameter real clamp_divider = 25e3;
