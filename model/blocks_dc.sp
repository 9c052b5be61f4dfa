* lishyst model parameters: CMP resting levels, conveyor gain and offset, copy currents

* supplies
Vdd vdd 0 {vdd}
Vpd pd 0 0

* resting levels: CMP free, loop state held by sources
Ireff vdd iref_free {iref}
Xbankf vdd 0 iref_free pd ngf ncf pgf pcf icnf icpf lishyst_bank
Vretf retf 0 0.3
Iinf retf srcf 0
Rsrcf srcf retf 10meg
Csrcf srcf retf 1p
Xconvf vdd 0 pd srcf cmpf ngf ncf pgf pcf lishyst_conveyor
Vswf swf 0 {vdd}
Vswbf swbf 0 0
Vholdf holdf 0 0
Xcoref vdd 0 pd cmpf buff swf swbf holdf icnf icpf ngf ncf pgf pcf lishyst_core

* currents at the trip: conveyor and core each into a source at the trip
Ireft vdd iref_trip {iref}
Xbankt vdd 0 iref_trip pd ngt nct pgt pct icnt icpt lishyst_bank
Vrett rett 0 0.3
Iint rett srct 0
Rsrct srct rett 10meg
Csrct srct rett 1p
Vconv conv 0 {v_trip}
Xconvt vdd 0 pd srct conv ngt nct pgt pct lishyst_conveyor
Vcore core 0 {v_trip}
Vswt swt 0 {vdd}
Vswbt swbt 0 0
Vholdt holdt 0 0
Xcoret vdd 0 pd core buft swt swbt holdt icnt icpt ngt nct pgt pct lishyst_core

* values for the control block
.csparam low_input = {i_low}
.csparam high_input = {i_high}
.csparam knee_pos = {i_knee_pos}
.csparam knee_neg = {i_knee_neg}
.csparam reference = {iref}
.csparam negative_reference = {-iref}
.csparam supply = {vdd}

.control
set num_threads=1

* return each source to its zero-input IN voltage
op
let vf = v(srcf)
let vt = v(srct)
alter Vretf dc = vf
alter Vrett dc = vt
op
let vf = v(srcf)
let vt = v(srct)
alter Vretf dc = vf
alter Vrett dc = vt
echo "in_zero = $&vt"
let pin = v(iref_free)
echo "iref_pin = $&pin"

* resting levels at the step's input levels and just inside the thresholds
alter Iinf dc = low_input
op
let level = v(cmpf)
echo "v_low = $&level"
alter Iinf dc = knee_pos
op
let level = v(cmpf)
echo "v_low_knee = $&level"
alter Vswf dc = 0
alter Vswbf dc = supply
alter Iinf dc = high_input
op
let level = v(cmpf)
echo "v_high = $&level"
alter Iinf dc = knee_neg
op
let level = v(cmpf)
echo "v_high_knee = $&level"

* conveyor output at zero and at one Iref either way
op
let current = i(Vconv)
echo "conveyor_zero = $&current"
alter Iint dc = reference
op
let current = i(Vconv)
echo "conveyor_pos = $&current"
alter Iint dc = negative_reference
op
let current = i(Vconv)
echo "conveyor_neg = $&current"

* copies through the switches, each state
alter Iint dc = 0
op
let current = -i(Vcore)
echo "icn = $&current"
alter Vswt dc = 0
alter Vswbt dc = supply
op
let current = i(Vcore)
echo "icp = $&current"
.endc
