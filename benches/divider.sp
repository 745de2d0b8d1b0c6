qdiv toggle test from a 300 mV peak differential sine
.param fin=8e9 famp=0.15 fbias=0.6

* supplies and bias
vdd vdd 0 {vdd}
vqdiv vdd vddq 0
xbias ib_vco ib_qdiv ib_cmli ib_cmlq ib_cp vdd 0 bias
xdvco ib_vco ib_vco 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xdcp ib_cp ib_cp 0 0 sg13_lv_nmos w=4u l=0.5u ng=2

* clock source, 50 Ohm and pad capacitance per side
vsrcp srcp 0 sin({fbias} {famp} {fin})
vsrcn srcn 0 sin({fbias} {-famp} {fin})
rsrcp srcp ckp 50
rsrcn srcn ckn 50
xpadp ckp 0 cap_cmim w=3.65u l=3.65u
xpadn ckn 0 cap_cmim w=3.65u l=3.65u

* divider and its converters
xdiv ckp ckn ip in qp qn ib_qdiv vddq 0 qdiv
xcmli ip in ck0 ck180 ib_cmli vdd 0 cml2cmos
xcmlq qp qn ck90 ck270 ib_cmlq vdd 0 cml2cmos

* phase buffers and samplers
xbufi ck0 ck180 ph0 ph180 tap0 tap180 vdd 0 phasepair
xbufq ck90 ck270 ph90 ph270 tap90 tap270 vdd 0 phasepair
xs0 ph0 0 cap_cmim w=8.16u l=8.16u
xs90 ph90 0 cap_cmim w=8.16u l=8.16u
xs180 ph180 0 cap_cmim w=8.16u l=8.16u
xs270 ph270 0 cap_cmim w=8.16u l=8.16u

* A noiseless deck holds the toggle loop at its balanced point, so one
* valid state is set on the latch outputs to start it.
.ic v(xdiv.mp)={vdd} v(xdiv.mn)={vdd-0.4} v(xdiv.sp)={vdd} v(xdiv.sn)={vdd-0.4}

* The self-biased converters park the phase buffers at mid-rail, so the
* operating point converges only with a light shunt on every node.
.options method=trap rshunt=1e10

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* supply current at 7.2 GHz
alterparam fin=7.2e9
reset
tran 2.778p 3.333n
meas tran iq avg i(vqdiv) from=1.667n to=3.333n
let iqdiv_ma = 1e3*iq
print iqdiv_ma

* The grid steps 0.25 GHz up to 7 GHz and 0.1 GHz above, with one more point at
* 6.4 GHz, the limit of the span_low row, so that the row is decided by a tested
* point rather than by the grid's 6.25 and 6.5 GHz on either side. We take the points
* that toggle to be one band and find its edges by bisection: 7.2 GHz first,
* then the upper edge, then 4 GHz and the lower edge. When 7.2 GHz fails, the
* upper edge is searched from 6 GHz. The post script judges every written
* point again and stops on a band edge wider than one grid step.
save v(ckp) v(ckn) v(ip) v(in) v(qp) v(qn)
setplot const
compose grid values 4.00e9 4.25e9 4.50e9 4.75e9 5.00e9 5.25e9 5.50e9 5.75e9 6.00e9 6.25e9 6.40e9 6.50e9 6.75e9 7.00e9 7.10e9 7.20e9 7.30e9 7.40e9 7.50e9 7.60e9 7.70e9 7.80e9 7.90e9 8.00e9 8.10e9 8.20e9 8.30e9 8.40e9 8.50e9 8.60e9 8.70e9 8.80e9 8.90e9 9.00e9 9.10e9 9.20e9 9.30e9 9.40e9 9.50e9 9.60e9 9.70e9 9.80e9 9.90e9 10.00e9 10.10e9 10.20e9 10.30e9 10.40e9 10.50e9 10.60e9 10.70e9 10.80e9 10.90e9 11.00e9 11.10e9 11.20e9 11.30e9 11.40e9 11.50e9 11.60e9 11.70e9 11.80e9 11.90e9 12.00e9
let points = length(grid)
let index = vector(points)
let anchor = vecmax(index * (grid le 7.21e9))
let vcobottom = points - floor(mean(grid ge 5.99e9) * points + 0.5)
let tested = vector(points) * 0
let rates = vector(3)
let swings = vector(3)

* band edge brackets, -1 and points stand for the untested ends
let passlow = points
let passhigh = -1
let faillow = -1
let failhigh = points
let anchorpass = 0
let point = anchor
let ok = 0
let trace = 0
let edges = 0

while point ge 0
  * 48 cycles and 50 steps a cycle, judged over the last 24
  let f = grid[point]
  let tested[point] = 1
  alterparam fin=$&f
  reset
  let tstep = 1/(50*f)
  let tstop = 48/f
  tran $&tstep $&tstop
  let ghz = f/1e9
  wrdata divider_{$&ghz}e9.txt v(ckp) v(ckn) v(ip) v(in) v(qp) v(qn)

  * rising zero crossings and swing after 24 cycles, as pllmeas ratio takes them
  let from = 24/f
  let last = length(time) - 1
  let before = time[0,last-1]
  let after = time[1,last]
  let straddle = (before le from) * (after gt from)
  let inside = after gt from
  let clock = v(ckp) - v(ckn)
  let phasei = v(ip) - v(in)
  let phaseq = v(qp) - v(qn)
  let trace = 0
  foreach name clock phasei phaseq
    let wave = $name
    let low = wave[0,last-1]
    let high = wave[1,last]
    let up = (low lt 0) * (high ge 0)
    let crossing = before - up * low * (after - before) / ((high - low) * up + 1 - up)
    let counted = up * (crossing gt from)
    let edges = floor(mean(counted) * length(counted) + 0.5)
    let first = vecmin(crossing * counted + 1 - counted)
    let final = vecmax(crossing * counted)
    let rates[trace] = 0
    if edges ge 2
      let rates[trace] = (edges - 1) / (final - first)
    end
    let start = mean(straddle * (low + (from - before) * (high - low) / (after - before + 1 - straddle))) * length(straddle)
    let top = vecmax(high * inside - 10 * (1 - inside))
    let bottom = vecmin(high * inside + 10 * (1 - inside))
    if start gt top
      let top = start
    end
    if start lt bottom
      let bottom = start
    end
    let swings[trace] = top - bottom
    let trace = trace + 1
  end
  let ratioi = rates[0] / (rates[1] + (rates[1] eq 0))
  let ratioq = rates[0] / (rates[2] + (rates[2] eq 0))
  let ok = (ratioi gt 1.99) * (ratioi lt 2.01) * (swings[1] ge 0.4) * (ratioq gt 1.99) * (ratioq lt 2.01) * (swings[2] ge 0.4)
  let swingi = swings[1]
  let swingq = swings[2]
  echo divider search $&ghz GHz ratio $&ratioi $&ratioq swing $&swingi $&swingq ok $&ok
  destroy $curplot

  * narrow the brackets
  if ok
    if point lt passlow
      let passlow = point
    end
    if point gt passhigh
      let passhigh = point
    end
    if point eq anchor
      let anchorpass = 1
    end
  else
    if passhigh ge 0
      if point gt passhigh
        let failhigh = point
      else
        let faillow = point
      end
    else
      if point eq anchor
        let failhigh = point
      end
    end
  end

  * next point, or -1 when both edges are one step wide
  let point = -1
  if passhigh lt 0
    if tested[vcobottom] eq 0
      let point = vcobottom
    end
  else
    if failhigh - passhigh gt 1
      let point = floor((passhigh + failhigh) / 2)
    else
      if anchorpass
        if passlow - faillow gt 1
          if faillow lt 0
            let point = 0
          else
            let point = floor((faillow + passlow) / 2)
          end
        end
      end
    end
  end
end
.endc

.end
