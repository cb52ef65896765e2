backend_hold: tspc_demux holding its data with the clock slowed down
* ------------------------------------------------------------------
* backend_hold: tspc_demux leakage margin at a stretched clock
* ------------------------------------------------------------------
* One tspc_demux takes PRBS7 at half its clock period and is clocked at
* 312.5 MHz divided by stretch, so that its dynamic nodes hold stretch
* times longer than in the lane. Data edges sit midway between clock
* edges; a and b are read at each rising edge of ck.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vcc=2.5 vdd=1.2
.param stretch=4
.param period={3.2n*stretch} unit={period/2} edge=60p
.csparam vdd_value={vdd}
.csparam period_value={period}

.include ../../build/xschem/tspc_latch.spice
.include ../../spice/tspc_demux.spice

* ------------------------------------------------------------------
* supplies and stimulus
* ------------------------------------------------------------------
vdd    vdd  0  {vdd}
vclock ck   0  pulse(0 {vdd} {period/4-edge/2} {edge} {edge} {period/2-edge} {period})
vdata  d    0  pwl(
+ 0 {1*vdd}  {7*unit} {1*vdd}  {7*unit+edge} {0*vdd}  {13*unit} {0*vdd}  {13*unit+edge} {1*vdd}  {14*unit} {1*vdd}
+ {14*unit+edge} {0*vdd}  {19*unit} {0*vdd}  {19*unit+edge} {1*vdd}  {21*unit} {1*vdd}  {21*unit+edge} {0*vdd}  {25*unit} {0*vdd}
+ {25*unit+edge} {1*vdd}  {26*unit} {1*vdd}  {26*unit+edge} {0*vdd}  {27*unit} {0*vdd}  {27*unit+edge} {1*vdd}  {28*unit} {1*vdd}
+ {28*unit+edge} {0*vdd}  {31*unit} {0*vdd}  {31*unit+edge} {1*vdd}  {35*unit} {1*vdd}  {35*unit+edge} {0*vdd}  {37*unit} {0*vdd}
+ {37*unit+edge} {1*vdd}  {38*unit} {1*vdd}  {38*unit+edge} {0*vdd}  {41*unit} {0*vdd}  {41*unit+edge} {1*vdd}  {42*unit} {1*vdd}
+ {42*unit+edge} {0*vdd}  {43*unit} {0*vdd}  {43*unit+edge} {1*vdd}  {45*unit} {1*vdd}  {45*unit+edge} {0*vdd}  {47*unit} {0*vdd}
+ {47*unit+edge} {1*vdd}  {50*unit} {1*vdd}  {50*unit+edge} {0*vdd}  {51*unit} {0*vdd}  {51*unit+edge} {1*vdd}  {52*unit} {1*vdd}
+ {52*unit+edge} {0*vdd}  {53*unit} {0*vdd}  {53*unit+edge} {1*vdd}  {54*unit} {1*vdd}  {54*unit+edge} {0*vdd}  {56*unit} {0*vdd}
+ {56*unit+edge} {1*vdd}  {61*unit} {1*vdd}  {61*unit+edge} {0*vdd}  {62*unit} {0*vdd}  {62*unit+edge} {1*vdd}  {63*unit} {1*vdd}
+ {63*unit+edge} {0*vdd}  {67*unit} {0*vdd}  {67*unit+edge} {1*vdd}  {70*unit} {1*vdd}  {70*unit+edge} {0*vdd}  {73*unit} {0*vdd}
+ {73*unit+edge} {1*vdd}  {74*unit} {1*vdd}  {74*unit+edge} {0*vdd}  {76*unit} {0*vdd}  {76*unit+edge} {1*vdd}  {77*unit} {1*vdd}
+ {77*unit+edge} {0*vdd}  {79*unit} {0*vdd}  {79*unit+edge} {1*vdd}  {81*unit} {1*vdd}  {81*unit+edge} {0*vdd}  {82*unit} {0*vdd}
+ {82*unit+edge} {1*vdd}  {84*unit} {1*vdd}  {84*unit+edge} {0*vdd}  {85*unit} {0*vdd}  {85*unit+edge} {1*vdd}  {86*unit} {1*vdd}
+ {86*unit+edge} {0*vdd}  {87*unit} {0*vdd}  {87*unit+edge} {1*vdd}  {89*unit} {1*vdd}  {89*unit+edge} {0*vdd}  {90*unit} {0*vdd}
+ {90*unit+edge} {1*vdd}  {94*unit} {1*vdd}  {94*unit+edge} {0*vdd}  {95*unit} {0*vdd}  {95*unit+edge} {1*vdd}  {97*unit} {1*vdd}
+ {97*unit+edge} {0*vdd}  {100*unit} {0*vdd}  {100*unit+edge} {1*vdd}  {102*unit} {1*vdd}  {102*unit+edge} {0*vdd}  {103*unit} {0*vdd}
+ {103*unit+edge} {1*vdd}  {104*unit} {1*vdd}  {104*unit+edge} {0*vdd}  {106*unit} {0*vdd}  {106*unit+edge} {1*vdd}  {107*unit} {1*vdd}
+ {107*unit+edge} {0*vdd}  {108*unit} {0*vdd}  {108*unit+edge} {1*vdd}  {111*unit} {1*vdd}  {111*unit+edge} {0*vdd}  {112*unit} {0*vdd}
+ {112*unit+edge} {1*vdd}  {115*unit} {1*vdd}  {115*unit+edge} {0*vdd}  {117*unit} {0*vdd}  {117*unit+edge} {1*vdd}  {119*unit} {1*vdd}
+ {119*unit+edge} {0*vdd}  {121*unit} {0*vdd}  {121*unit+edge} {1*vdd}  {122*unit} {1*vdd}  {122*unit+edge} {0*vdd}  {123*unit} {0*vdd}
+ {123*unit+edge} {1*vdd}  {124*unit} {1*vdd}  {124*unit+edge} {0*vdd}  {125*unit} {0*vdd}  {125*unit+edge} {1*vdd}  {126*unit} {1*vdd}
+ {126*unit+edge} {0*vdd}  {127*unit} {0*vdd}  {127*unit+edge} {1*vdd}  {134*unit} {1*vdd}  {134*unit+edge} {0*vdd}
+ )

* ------------------------------------------------------------------
* demux
* ------------------------------------------------------------------
xdemux  d ck a b vdd 0 tspc_demux
cload_a a 0 10f
cload_b b 0 10f

.control
set num_threads=1
save v(ck) v(a) v(b) i(vdd)
let stop = 68*period_value
tran 20p $&stop

* ---------------------------------------------------------------- sampling
* At rising edge m, a and b hold serial bits 2m-2 and 2m-1.
* A failed measure reads as 2, which no expected bit matches.
let supply = vdd_value
let clock  = v(ck)/supply
let first  = 3
let samples = 60
let received = vector(2*samples)
let failed = 0
let k = 0
while k < samples
  let edge = k + first
  let sample = -1
  let bit_a = -1
  let bit_b = -1
  meas tran sample when clock=0.5 rise=$&edge
  if sample gt 0
    meas tran bit_a find v(a) at=$&sample
    meas tran bit_b find v(b) at=$&sample
  end
  let received[2*k]   = (bit_a gt supply/2) + 2*(bit_a lt 0)
  let received[2*k+1] = (bit_b gt supply/2) + 2*(bit_b lt 0)
  let failed = failed + (sample lt 0) + (bit_a lt 0) + (bit_b lt 0)
  let k = k + 1
end
echo "failed_measures = $&failed"

* ---------------------------------------------------------------- errors
compose prbs values
+ 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0
+ 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1
+ 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0
+ 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0
let count = 2*samples
let best_errors = count
let best_offset = -1
let offset = 0
while offset < 127
  let expected = prbs[offset,offset+count-1]
  let errors = mean(abs(received - expected))*count
  if errors < best_errors
    let best_errors = errors
    let best_offset = offset
  end
  let offset = offset + 1
end
echo "bits_checked = $&count"
echo "bit_errors = $&best_errors"
echo "rotation = $&best_offset"
meas tran ivdd avg i(vdd) from=$&period_value to=$&stop
.endc
.end
