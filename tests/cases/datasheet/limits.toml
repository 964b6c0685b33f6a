# Corners, names and wording of the rows that the datasheet looks up
[[corner]]
name = "tt"
params = {fclk = 5e8}

[[corner]]
name = "ss_hot"
params = {fclk = 5e8}

[[spec]]
name = "gain"
about = "gain from the input to the output"

[[spec]]
name = "power_on"
about = "time from power-on to 90% of the gain"

[[spec]]
name = "powerdown_current"
about = "supply current while powered down"

[[spec]]
name = "energy"
about = "energy per decision"
