include = "signoff/warden.limits.toml"

[[spec]]
name = "sdom_or2_width_high_works"
figure = "sdom_or2_constraints.sdom_or2_width_high_margin_pct"
min = 0

[[spec]]
name = "sdom_or2_holding_distance"
figure = "domino_holding.holding_distance_pct"
max = 10
unit = "% of VDD"
at = {temp = [-40, 25, 125]}

[[spec]]
name = "cascade_dip"
figure = "cascade.cascade_dip_pct"
min = 50
unit = "% of VDD"

[[spec]]
name = "sdom_or2_clk_rise_to_y_rise"
figure = "domino_delay.sdom_or2_clk_rise_to_y_rise_ps"
unit = "ps"
stretch = true
