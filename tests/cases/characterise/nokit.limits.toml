kind = "models"
kit = "nokit"

[limits]
arc_error_pct = 5
arc_error_ps = 2

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "ss_125C_1v62"
process = "ss"
vdd = 1.62
temp = 125

[[corner]]
name = "ff_n40C_1v98"
process = "ff"
vdd = 1.98
temp = -40

[[corner]]
name = "ff_n55C_1v98"
process = "ff"
vdd = 1.98
temp = -55

[[spec]]
name = "lsb"
figure = "monitor.lsb_ps"
max = 25
unit = "ps"
corners = ["tt_025C_1v80", "ff_n40C_1v98", "ff_n55C_1v98"]
reason = "the slow corner has its own bound, row lsb_slow"
about = "mean code width of the two interleaved chains"

[[spec]]
name = "lsb_slow"
figure = "monitor.lsb_ps"
max = 50
unit = "ps"
corners = ["ss_125C_1v62"]
reason = "the other corners have the bound of row lsb"
about = "mean code width of the two interleaved chains"

[[spec]]
name = "lsb_error"
figure = "monitor.lsb_error_pct"
max = 5
unit = "%"
about = "datasheet LSB against the transistor-level monitor run"

[[spec]]
name = "dnl"
figure = "monitor.dnl_lsb"
max = 0.5
unit = "LSB"
about = "largest absolute deviation of a code width from the LSB"

[[spec]]
name = "bubbles"
figure = "monitor.bubbles"
max = 0
about = "sampled words that are not thermometer codes"

[[spec]]
name = "capture_margin"
figure = "monitor.capture_margin_ps"
min = 5
unit = "ps"
about = "falling CK edge at the first tap, after the samplers have closed and their hold time"

[[spec]]
name = "open_margin"
figure = "monitor.open_margin_ps"
min = 5
unit = "ps"
about = "samplers transparent before the rising CK edge reaches the first tap"

[[spec]]
name = "retention"
figure = "retention.retention_ns"
min = 20
unit = "ns"
at = {temp = [125]}
about = "time a stored tap stays within 10 percent of its rail, two CK cycles at 100 MHz"
