* lishyst input noise: conveyor and threshold copy into CMP held at the trip

* supplies
Vdd vdd 0 {vdd}
Vpd pd 0 0

* trip, open loop as in the trip window bench
Ireft vdd ireft {iref}
Xbankt vdd 0 ireft pd ngt nct pgt pct icnt icpt lishyst_bank
Vcmpt cmpt 0 0
Xcoret vdd 0 pd cmpt buft swt swbt holdt icnt icpt ngt nct pgt pct lishyst_core
Xoutt vdd 0 pd buft swt swbt holdt outt pgt pct lishyst_output

* low state: conveyor and NMOS copy into CMP, SW high
* CMP sits on a source at the trip, and Hn turns that source's current into the output voltage (1 V per A).
Irefn vdd irefn {iref}
Xbankn vdd 0 irefn pd ngn ncn pgn pcn icnn icpn lishyst_bank
Vretn retn 0 0.3
Iinn retn srcn dc 0 ac 1
Rsrcn srcn retn 10meg
Csrcn srcn retn 1p
Vsensen srcn inn 0
Xconvn vdd 0 pd inn cmpn ngn ncn pgn pcn lishyst_conveyor
Vswn swn 0 {vdd}
Vswbn swbn 0 0
Vheld held 0 0
Xcoren vdd 0 pd cmpn bufn swn swbn held icnn icpn ngn ncn pgn pcn lishyst_core
Vcmpn cmpn 0 0.5
Hn noisen 0 Vcmpn 1

* high state: conveyor and PMOS copy into CMP, SW low
Irefp vdd irefp {iref}
Xbankp vdd 0 irefp pd ngp ncp pgp pcp icnp icpp lishyst_bank
Vretp retp 0 0.3
Iinp retp srcp dc 0 ac 1
Rsrcp srcp retp 10meg
Csrcp srcp retp 1p
Vsensep srcp inp 0
Xconvp vdd 0 pd inp cmpp ngp ncp pgp pcp lishyst_conveyor
Vswp swp 0 0
Vswbp swbp 0 {vdd}
Xcorep vdd 0 pd cmpp bufp swp swbp held icnp icpp ngp ncp pgp pcp lishyst_core
Vcmpp cmpp 0 0.5
Hp noisep 0 Vcmpp 1

* values for the control block
.csparam half = {vdd / 2}
.csparam supply = {vdd}

.control
set num_threads=1

* find the trip, where SW falls through VDD/2
dc Vcmpt 0 $&supply 1m
meas dc trip when v(swt) = half fall = 1
echo "trip_v = $&trip"
alter Vcmpn dc = trip
alter Vcmpp dc = trip

* return each source to its zero-input IN voltage
op
let vn = v(inn)
let vp = v(inp)
alter Vretn dc = vn
alter Vretp dc = vp
op
let vn = v(inn)
let vp = v(inp)
alter Vretn dc = vn
alter Vretp dc = vp
echo "in_zero_v = $&vn"

* run .noise over 100 kHz to 10 MHz in each state
* Each run's figures are kept as variables, because a vector lives in its plot and every noise run
* opens two plots.
* The spot density is taken at 1 MHz, below the conveyor's poles. Above them the input-referred density
* rises only because the gain falls, while the output noise at CMP stays flat or falls.
noise v(noisen) Iinn dec 20 100k 10meg
let band = 1e12 * inoise_total / sqrt(10e6 - 100e3)
let total = 1e9 * inoise_total
set band_low = "$&band"
set total_low = "$&total"
setplot previous
let spot = 1e12 * inoise_spectrum[20]
set spot_low = "$&spot"

noise v(noisep) Iinp dec 20 100k 10meg
let band = 1e12 * inoise_total / sqrt(10e6 - 100e3)
let total = 1e9 * inoise_total
set band_high = "$&band"
set total_high = "$&total"
setplot previous
let spot = 1e12 * inoise_spectrum[20]
set spot_high = "$&spot"

echo "in_density_low_pa = $spot_low"
echo "in_density_high_pa = $spot_high"
echo "in_band_density_low_pa = $band_low"
echo "in_band_density_high_pa = $band_high"
echo "in_total_low_na = $total_low"
echo "in_total_high_na = $total_high"
.endc
