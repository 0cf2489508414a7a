# the default configuration on a coarse grid (fanouts 1, 4, 16 and tau_f 5, 50, 200 ps, dexp alone), on which
# playback misses and the grid is refined; tests/test_playback.py and the refinement run of doc/results.rst use it

[kit]
name = "asap7"
netlist = "$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_{flavour}.sp"
models = "$PDK_ROOT/asap7/models/ngspice"
osdi = "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"
liberty = "$FLOW_HOME/platforms/asap7/lib/NLDM"
lef = "$FLOW_HOME/platforms/asap7/lef"

[cells]
kinds = ["INVx1", "BUFx8", "NAND2xp33", "AOI22xp5", "XOR2xp5", "MAJIxp5", "FAx1"]
flavours = ["R", "L", "SL"]

[corners.tt]
models = "7nm_TT.pm"
vdd = 0.70
temp = 25

[corners.ff]
models = "7nm_FF.pm"
vdd = 0.77
temp = 0

[corners.ss]
models = "7nm_SS.pm"
vdd = 0.63
temp = 100

# the committed range records of the repository
[ranges]
records = "../../ranges/{flavour}.json"

# the table axis of a pulse spec is the constant given as a list
[[pulse]]
name = "dexp"
form = "double_exponential"
tau_rise_ps = 2.0
tau_fall_ps = [5, 50, 200]
delay_ps = 5.0

[load]
fanouts = [1, 4, 16]

[search]
charge_ceiling_fc = 200.0
current_ceiling_ma = 1.25
floor_fc = 0.01
resolution = 1.01
warm_start = 0.10
fanout_start = 0.04
predicted_start = 0.01
bracket_steps = 16
bisection_steps = 12
method = "gear"

# each kind's named node: a strike on an output net, which the fanout-slope and flip-present rules judge
[named]
INVx1 = { net = "Y", state = "A=0", strike = "nmos_drain" }
BUFx8 = { net = "Y", state = "A=1", strike = "nmos_drain" }
NAND2xp33 = { net = "Y", state = "A=1 B=0", strike = "nmos_drain" }
AOI22xp5 = { net = "Y", state = "A1=1 A2=0 B1=1 B2=0", strike = "nmos_drain" }
XOR2xp5 = { net = "Y", state = "A=1 B=0", strike = "nmos_drain" }
MAJIxp5 = { net = "Y", state = "A=1 B=0 C=0", strike = "nmos_drain" }
FAx1 = { net = "CON", state = "A=1 B=0 CI=0", strike = "nmos_drain" }

# playback off the grid: each pulse interval at a fixed share of its log length (refinement adds the midpoint), each
# fanout interval at the whole fanout nearest the given share of it (3, 6 and 12 on 1, 2, 4, 8, 16); a miss refines
# the cell's grid at most this many passes
[playback]
tau_fraction = 0.4
fanout_fraction = 0.5
passes = 2

[timing]
refine_pct = 5.0
refine_ps = 2.0
refine_passes = 2
edge = "ramp"
edges = "edges/{corner}.csv"

# example values only: Qs and flux belong to the user's process and site
[ser]
example = true
qs_fc = { nmos_drain = 1.0, pmos_drain = 1.2 }
relative_flux = 1.0

[profile.sample]
cells = ["INVx1_ASAP7_75t_R", "NAND2xp33_ASAP7_75t_R"]
corners = ["tt"]

[profile.typical_r]
cells = ["INVx1_ASAP7_75t_R", "BUFx8_ASAP7_75t_R", "NAND2xp33_ASAP7_75t_R", "AOI22xp5_ASAP7_75t_R",
         "XOR2xp5_ASAP7_75t_R", "MAJIxp5_ASAP7_75t_R", "FAx1_ASAP7_75t_R"]
corners = ["tt"]

# the ceiling study: every kind in R at its fastest corner
[profile.ceiling_ff]
cells = ["INVx1_ASAP7_75t_R", "BUFx8_ASAP7_75t_R", "NAND2xp33_ASAP7_75t_R", "AOI22xp5_ASAP7_75t_R",
         "XOR2xp5_ASAP7_75t_R", "MAJIxp5_ASAP7_75t_R", "FAx1_ASAP7_75t_R"]
corners = ["ff"]
