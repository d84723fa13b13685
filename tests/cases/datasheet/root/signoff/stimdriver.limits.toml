kind = "models"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27
params  = {dvdd = 1.2}

[[corner]]
name    = "slow_cold"
process = "ss"
vdd     = 3.0
temp    = 0
res     = "wcs"
cap     = "wcs"
params  = {dvdd = 1.09}

[[corner]]
name    = "fast_hot"
process = "ff"
vdd     = 3.6
temp    = 70
res     = "bcs"
cap     = "bcs"
params  = {dvdd = 1.31}

[[spec]]
name   = "function_corners"
figure = "channel.charge_error_pct"
max = 3
unit   = "%"
about  = "test row function_corners"

[[spec]]
name   = "residual"
figure = "residual.max_abs_mv"
max = 50
unit   = "mV"
about  = "test row residual"

[[spec]]
name   = "residual_stretch"
figure = "residual.max_abs_mv"
max = 40
unit   = "mV"
about  = "test row residual_stretch"
stretch = true

[[spec]]
name   = "fullscale_cathodic"
figure = "fullscale.cath_error_pct"
max = 3
unit   = "%"
about  = "test row fullscale_cathodic"

[[spec]]
name   = "fullscale_anodic"
figure = "fullscale.anod_error_pct"
max = 3
unit   = "%"
about  = "test row fullscale_anodic"

[[spec]]
name   = "compliance_cathodic"
figure = "compliance.cath_change_pct"
max = 1
unit   = "%"
about  = "test row compliance_cathodic"

[[spec]]
name   = "compliance_anodic"
figure = "compliance.anod_change_pct"
max = 1
unit   = "%"
about  = "test row compliance_anodic"

[[spec]]
name   = "mismatch_code60"
figure = "linearity.mismatch60_pct"
max = 1
unit   = "%"
about  = "test row mismatch_code60"
samples = 2
statistic = "sigma"

[[spec]]
name   = "dnl_cathodic"
figure = "linearity.dnl_cath_lsb"
max = 0.5
unit   = "LSB"
about  = "test row dnl_cathodic"
samples = 2

[[spec]]
name   = "inl_cathodic"
figure = "linearity.inl_cath_lsb"
max = 1
unit   = "LSB"
about  = "test row inl_cathodic"
samples = 2

[[spec]]
name   = "dnl_anodic"
figure = "linearity.dnl_anod_lsb"
max = 0.5
unit   = "LSB"
about  = "test row dnl_anodic"
samples = 2

[[spec]]
name   = "inl_anodic"
figure = "linearity.inl_anod_lsb"
max = 1
unit   = "LSB"
about  = "test row inl_anodic"
samples = 2

[[spec]]
name   = "phase_margin_cathodic"
figure = "stability.cath_pm_deg"
min = 60
unit   = "deg"
about  = "test row phase_margin_cathodic"

[[spec]]
name   = "phase_margin_anodic"
figure = "stability.anod_pm_deg"
min = 60
unit   = "deg"
about  = "test row phase_margin_anodic"

[[spec]]
name   = "phase_margin_pre_cathodic"
figure = "stability.cath_pre_pm_deg"
min = 60
unit   = "deg"
about  = "test row phase_margin_pre_cathodic"

[[spec]]
name   = "phase_margin_pre_anodic"
figure = "stability.anod_pre_pm_deg"
min = 60
unit   = "deg"
about  = "test row phase_margin_pre_anodic"

[[spec]]
name   = "settling_cathodic"
figure = "settling.cath_us"
max = 2
unit   = "us"
about  = "test row settling_cathodic"

[[spec]]
name   = "settling_anodic"
figure = "settling.anod_us"
max = 2
unit   = "us"
about  = "test row settling_anodic"

[[spec]]
name   = "phase_peak_cathodic"
figure = "settling.cath_peak_pct"
max = 20
unit   = "%"
about  = "test row phase_peak_cathodic"

[[spec]]
name   = "phase_peak_anodic"
figure = "settling.anod_peak_pct"
max = 20
unit   = "%"
about  = "test row phase_peak_anodic"

[[spec]]
name   = "phase_peak_cathodic_worst"
figure = "settling_low.cath_peak_pct"
max = 20
unit   = "%"
about  = "test row phase_peak_cathodic_worst"
at = {code = 50}

[[spec]]
name   = "phase_peak_anodic_worst"
figure = "settling_low.anod_peak_pct"
max = 20
unit   = "%"
about  = "test row phase_peak_anodic_worst"
at = {code = 1}

[[spec]]
name   = "phase_peak_cathodic_low"
figure = "settling_low.cath_peak_pct"
max = 20
unit   = "%"
about  = "test row phase_peak_cathodic_low"
at = {code = 1}

[[spec]]
name   = "residual_top"
figure = "residual_top.max_abs_mv"
max = 50
unit   = "mV"
about  = "test row residual_top"

[[spec]]
name   = "residual_low"
figure = "residual_low.max_abs_mv"
max = 50
unit   = "mV"
about  = "test row residual_low"

[[spec]]
name   = "residual_low_trim"
figure = "residual_low.trim_rise"
min = 1
unit   = "LSB"
about  = "test row residual_low_trim"

[[spec]]
name   = "quiescent"
figure = "quiescent.idd_ua"
max = 120
unit   = "uA"
about  = "test row quiescent"
corners = ["tt"]

[[spec]]
name   = "powerup_charge"
figure = "powerup.charge_pc"
max = 10
unit   = "pC"
about  = "test row powerup_charge"
corners = ["slow_cold", "fast_hot"]

[[spec]]
name   = "powerup_current"
figure = "powerup.idd_wait_ua"
max = 120
unit   = "uA"
about  = "test row powerup_current"
corners = ["slow_cold", "fast_hot"]

[[spec]]
name   = "abort_imbalance"
figure = "abort.imbalance_pc"
max = 100
unit   = "pC"
about  = "test row abort_imbalance"
corners = ["tt"]

[[spec]]
name   = "model_residual"
figure = "model.residual_mv"
max = 50
unit   = "mV"
about  = "test row model_residual"

[[spec]]
name   = "model_agreement"
figure = "agreement.residual_delta_mv"
max = 5
unit   = "mV"
about  = "test row model_agreement"
corners = ["tt"]

[[spec]]
name   = "logic_bench"
figure = "logic.failures"
max = 0
about  = "test row logic_bench"
corners = ["tt"]

# The signed-off limit of logic_reset and flow_route is 0. Here it is 3, so that
# each of the three zero-limit rows can carry a value of its own.
[[spec]]
name   = "logic_reset"
figure = "logic_reset.unknown_outputs"
max = 3
about  = "test row logic_reset"
corners = ["tt"]

[[spec]]
name   = "flow_route"
figure = "flow.route_violations"
max = 3
about  = "test row flow_route"
corners = ["tt"]

[[spec]]
name   = "flow_derate"
figure = "flow.derate_pct"
min = 5
unit   = "%"
about  = "test row flow_derate"
corners = ["tt"]

[[spec]]
name   = "flow_setup_slow"
figure = "flow.setup_slack_slow_ns"
min = 0
unit   = "ns"
corners = ["tt"]

[[spec]]
name   = "flow_hold_slow"
figure = "flow.hold_slack_slow_ns"
min = 0
unit   = "ns"
corners = ["tt"]

[[spec]]
name   = "flow_setup_fast"
figure = "flow.setup_slack_fast_ns"
min = 0
unit   = "ns"
corners = ["tt"]

[[spec]]
name   = "flow_hold_fast"
figure = "flow.hold_slack_fast_ns"
min = 0
unit   = "ns"
corners = ["tt"]
