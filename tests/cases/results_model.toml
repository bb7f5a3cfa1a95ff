[[cell]]
name = "kistack_driver"
layout = "build/gds/{cell}.gds"

[[spec]]
name = "delay_rise"
figure = "pulse.delay_rise_ns"
max = 30
unit = "ns"

[[spec]]
name = "rise_time"
figure = "pulse.rise_ns"
max = 30
unit = "ns"

[[spec]]
name = "power"
figure = "pulse.power_mw"
max = 3.5
unit = "mW"
corners = ["tt"]

[[spec]]
name = "parked_hv_current"
figure = "parked.hv_current_ua"
max = 5
unit = "uA"
at = {temp = 125}
stretch = true

[[spec]]
name = "model_delay"
figure = "model.delay_error_pct"
min = -10
max = 10
unit = "%"

[[spec]]
name = "model_delay_rise"
figure = "model.delay_rise_ns"
max = 30
unit = "ns"
stretch = true
