include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "light_load_vout"
figure = "load_reg.vout_0p1ma_v"
min = 2.45
max = 2.55
unit = "V"
about = "VOUT at 0.1 mA"
at = { temp = [-40, 125] }

[[spec]]
name = "uvlo_rising"
figure = "uvlo.uvlo_rising_v"
max = 2.65
unit = "V"
about = "case lock-out rising"
at = { temp = [-40, 125] }

[[spec]]
name = "uvlo_falling"
figure = "uvlo.uvlo_falling_v"
min = 2.1
max = 2.5
unit = "V"
about = "case lock-out falling"
at = { temp = [-40, 125] }

[[spec]]
name = "uvlo_hysteresis"
figure = "uvlo.uvlo_hysteresis_mv"
min = 50
unit = "mV"
about = "case lock-out hysteresis"
at = { temp = [-40, 125] }

[[spec]]
name = "en_filter_fall"
figure = "en_glitch.filter_fall_us"
min = 2
max = 20
unit = "us"
about = "case EN filter falling"
at = { temp = [-40, 125] }

[[spec]]
name = "en_filter_rise"
figure = "en_glitch.filter_rise_us"
min = 2
max = 20
unit = "us"
about = "case EN filter rising"
at = { temp = [-40, 125] }

[[spec]]
name = "en_glitch"
figure = "en_glitch.vout_min_v"
min = 2.45
unit = "V"
about = "case EN glitch"
at = { temp = [-40, 125] }

[[spec]]
name = "reverse_current"
figure = "vin_loss.irev_ma"
max = 10
unit = "mA"
about = "case reverse current"
at = { temp = [-40, 125], tfall = [1e-6, 1e-5] }

[[spec]]
name = "reverse_leakage"
figure = "reverse_dc.ileak_ua"
max = 1
unit = "uA"
about = "case reverse leakage"
at = { temp = [-40, 125], rvin = [1] }

[[spec]]
name = "reverse_open_vin"
figure = "reverse_dc.vin_v"
max = 0.5
unit = "V"
about = "case open VIN"
at = { temp = [-40, 125], rvin = [1e6] }

[[spec]]
name = "brownout_inrush"
figure = "brownout.inrush_ma"
max = 100
unit = "mA"
about = "case brown-out inrush"
at = { temp = [-40, 125], vsag = [1.0, 2.0] }

[[spec]]
name = "vref_late"
figure = "vref_late.inrush_ma"
max = 100
unit = "mA"
about = "case late VREF"
at = { temp = [-40, 125] }

[[spec]]
name = "shutdown_current"
figure = "shutdown.ishdn_ua"
max = 1
unit = "uA"
about = "case shutdown current"
