# best codes found by reading each table against its target

[[case]]
table = "trim_monotonic.csv"
target = 40.0
code = 24

[[case]]
table = "trim_carry.csv"
target = 40.0
code = 31

[[case]]
table = "trim_monotonic.csv"
target = 60.0
error = "code 63"

[[case]]
table = "trim_monotonic.csv"
target = 20.0
error = "code 0"

[[case]]
table = "trim_missing.csv"
target = 40.0
error = "code 17"

[[case]]
table = "trim_garbled.csv"
target = 40.0
error = "line 42"
