kind = "models"
kit = "sky130"

[models]
no_liberty = "a test configuration of the crossings table"

[[corner]]
name = "cold_high"
process = "ss"
vdd = 1.98
temp = 0
res = "high"
cap = "high"

[[corner]]
name = "hot_low"
process = "ff"
vdd = 1.62
temp = 70
res = "low"
cap = "low"

[[bench]]
name = "train"
deck = "benches/train.spice"

[[bench]]
name = "loop"
deck = "benches/loop.spice"

[[spec]]
name = "count_fast"
figure = "train.errors"
at = {fast = 1}
max = 0
unit = "hits"

[[spec]]
name = "count_slow"
figure = "train.errors"
at = {fast = 0}
max = 0
unit = "hits"

[[spec]]
name = "return_any"
figure = "train.return_e"
at = {fast = [0, 1]}
max = 100
unit = "e"

[[spec]]
name = "margin"
figure = "loop.pm_deg"
at = {fast = 1, cdet = [5e-15, 5e-14]}
min = 55
unit = "deg"
