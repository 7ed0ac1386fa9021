# a specification written here to stress the layout generators: dac8 with a DNL row of 0.25 LSB,
# whose selection gates are near the widest that the sizer chooses
kit = "sky130"
block = "dac8"
bits = 8
main_bits = 4
# vrefp and vrefn of the main string, in V, and the load on vout
vref = 1.2
vrefn = 0.0
vdd = 1.8
load_pf = 0.5

# paths are relative to this file's folder
# rows, limits and corners come from the locked specification, but for the limits of [rows]
limits = "../../signoff/dac8.limits.toml"
gates = "../../specs/gates.json"
sizes = "spec_dnl025_sizes.json"
report = "spec_dnl025_sizing.md"

[rows]
dnl = 0.25

# where the reference current, by the stated temperature coefficients that ngspice does not apply,
# is held to the limit of the row reference_current
[hot]
res = "low"
temp = 125

# the project's own rows dnl_low_supply and dnl_cold
[[crossing]]
name = "ss_rlow_1v62_27"
ron = "ss_rlow_1v62_27"
caps = "ss_rlow"
res = "low"
temp = 27
vdd = 1.62
binds = true

[[crossing]]
name = "ss_rlow_1v62_m40"
ron = "ss_rlow_1v62_m40"
caps = "ss_rlow"
res = "low"
temp = -40
vdd = 1.62
binds = true

[[crossing]]
name = "ss_rlow_m40"
ron = "ss_rlow_m40"
caps = "ss_rlow"
res = "low"
temp = -40
vdd = 1.8
binds = true

# the transistors of ss_rlow_m40 with high resistors
[[crossing]]
name = "ss_m40"
ron = "ss_rlow_m40"
caps = "ss"
res = "high"
temp = -40
vdd = 1.8
binds = true

# fraction of each limit that a prediction may use
[margin]
dnl = 0.8
inl = 0.8
settling = 0.8
reference_current = 0.95
sfdr_db = 3
