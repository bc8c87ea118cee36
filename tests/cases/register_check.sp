* trim register at transistor level, tt
* ---------------------------------------------------------------------------
* register_check.sp   Trim register shift, load and reset at tt
* ---------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/trim_register.spice

.param vdd=1.8

* supply
Vdd  vdd 0 {vdd}
Vss  vss 0 0

* tester drivers, 5 ns edges through 1 kOhm
Vrst  rst_drive  0 pwl(0 0  1u 0  1.005u {vdd}  10u {vdd}  10.005u 0)
Vclk  clk_drive  0 pulse(0 {vdd} 2u 5n 5n 495n 1u 8)
Vsdi  sdi_drive  0 pwl(0 0  1.7u 0  1.705u {vdd}  2.7u {vdd}  2.705u 0  3.7u 0  3.705u {vdd}  6.7u {vdd}  6.705u 0)
Vload load_drive 0 pwl(0 0  5.7u 0  5.705u {vdd}  6.7u {vdd}  6.705u 0)
Rrst  rst_drive  trim_rst_n 1k
Rclk  clk_drive  trim_clk   1k
Rsdi  sdi_drive  trim_sdi   1k
Rload load_drive trim_load  1k

* timestep guard
* Every PWL corner is a breakpoint, after which ngspice takes short steps. These
* corners span the middle of each rising clock edge, so that the timestep stays
* below the flops' clock-to-Q delay; a 1 ns step lets a new Q ripple through
* the next flop within the same edge and shifts two places at once.
Vstep step 0 pwl(0 0 1.5n 0 1.75n 0 2n 0 2.25n 0 2.5n 0 2.75n 0 3n 0 3.25n 0 3.5n 0 3.75n 0 4n 0 4.25n 0 4.5n 0 1u 0) td=2u r=0
Rstep step 0 1meg

* The falling edges risk no such ripple, because trim_sdo's stage takes a bit
* that settled half a period before. They get the same corners all the same,
* without which the launch delay measured below reads about 0.3 ns early.
Vfall fall 0 pwl(0 0 1.5n 0 1.75n 0 2n 0 2.25n 0 2.5n 0 2.75n 0 3n 0 3.25n 0 3.5n 0 3.75n 0 4n 0 4.25n 0 4.5n 0 1u 0) td=2.5u r=0
Rfall fall 0 1meg

Xregister vdd vss trim_clk trim_sdi trim_load trim_rst_n code3 code2 code1 code0 trim_sdo trim_register

* wire load estimates
Ccode3 code3    0 10f
Ccode2 code2    0 10f
Ccode1 code1    0 10f
Ccode0 code0    0 10f
Csdo   trim_sdo 0 20f

.control
set num_threads=1
set norefvalue
tran 1n 10.6u

* strobes: reset, shifted 1011, loaded, shifted on, reset again
* The strobes at x.3u fall between a rising and a falling edge, where trim_sdo
* must still hold the bit of the cycle before.
compose strobe   values 0.5u 2.6u 3.6u 4.6u 5.3u 5.6u 6.6u 7.3u 7.6u 8.3u 8.6u 9.6u 10.5u
compose want3    values 1    1    1    1    1    1    1    1    1    1    1    1    1
compose want2    values 0    0    0    0    0    0    0    0    0    0    0    0    0
compose want1    values 0    0    0    0    0    0    1    1    1    1    1    1    0
compose want0    values 0    0    0    0    0    0    1    1    1    1    1    1    0
compose want_sdo values 0    0    0    0    0    1    1    1    0    0    1    1    0

let supply = v(vdd)[0]
let misses = 0
let i = 0
while i < length(strobe)
  let at = strobe[i]
  meas tran got3   find v(code3)    at=$&at
  meas tran got2   find v(code2)    at=$&at
  meas tran got1   find v(code1)    at=$&at
  meas tran got0   find v(code0)    at=$&at
  meas tran gotsdo find v(trim_sdo) at=$&at
  let wrong = (abs(got3/supply - want3[i]) gt 0.1) + (abs(got2/supply - want2[i]) gt 0.1)
  let wrong = wrong + (abs(got1/supply - want1[i]) gt 0.1) + (abs(got0/supply - want0[i]) gt 0.1)
  let wrong = wrong + (abs(gotsdo/supply - want_sdo[i]) gt 0.1)
  if wrong gt 0
    echo "register check: $&wrong wrong pins at $&at s"
  end
  let misses = misses + wrong
  let i = i + 1
end

* first trim_sdo rise, launched by the falling edge at 5.5u
* The kit's cell netlists carry no junction areas and no wire loads, so this
* delay checks that trim_sdo follows the falling edge, not the chip's delay.
meas tran sdo_rise when v(trim_sdo)=0.9 rise=1
let launch = sdo_rise - 5.5025u
echo "register check: trim_sdo rises $&launch s after the falling clock edge"
if (launch lt 0) or (launch gt 50n)
  echo "register check: trim_sdo does not follow the falling edge"
  let misses = misses + 1
end

if misses gt 0
  echo "register check failed: $&misses wrong pins"
  quit 1
end
echo "register check passed"
quit 0
.endc

.end
