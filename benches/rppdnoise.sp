* rppdnoise.sp   Thermal noise of one rppd against 4kTR

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* One core load resistor, 8 um by 6.3 um. Its DC resistance is read from the
* current that it draws from vdd, and its open-circuit noise at 200 MHz is compared with 4kTR at the run
* temperature, so rppd_noise_ratio is 1 for a resistor that makes thermal
* noise. A 100 ohm resistor with noisy=0 must give exactly zero, as the
* noise bench's source resistors rely on it.

vdd    vdd   0     {vdd}
xrdc   vdd   0     0     rppd  w=8e-6  l=6.3e-6

vac    ac    0     dc 0 ac 1
xrac   ac    out   0     rppd  w=8e-6  l=6.3e-6
ropen  out   0     1e12  noisy=0

iquiet 0     quiet dc 0 ac 1
rquiet quiet 0     100   noisy=0

* The run temperature in kelvin, as a node voltage
btemp  kelvin 0    v = temper + 273.15
rtemp  kelvin 0    1k    noisy=0

.control
op
let ohm = -v(vdd)/i(vdd)
let kelvin = v(kelvin)
print ohm kelvin

noise v(out) vac lin 1 200meg 200meg
let rppd_noise_ratio = onoise_spectrum^2/(4*1.380649e-23*op1.kelvin*op1.ohm)
print rppd_noise_ratio

noise v(quiet) iquiet lin 1 200meg 200meg
let quiet_noise = onoise_spectrum
print quiet_noise
.endc

.end
