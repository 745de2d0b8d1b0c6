* supplies, stepped by the pushing run
vdd vdd 0 pwl(0 {vdd} 1 {vdd})
vddvco vddvco 0 pwl(0 {vdd} 1 {vdd})

* bias, unused outputs into consumer-like diodes
xbias ib_vco ib_qdiv ib_cmli ib_cmlq ib_cp vdd 0 bias
xdcmli ib_cmli ib_cmli 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xdcmlq ib_cmlq ib_cmlq 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xdcp ib_cp ib_cp 0 0 sg13_lv_nmos w=4u l=0.5u ng=2

* oscillator and coil
xcoil outp outn 0 coil
xvco outp outn vtune_i vtune_p band0 band1 band2 ib_vco vddvco 0 vco

* next stage
xqdiv outp outn ip in qp qn ib_qdiv vdd 0 qdiv

* band code and tuning voltages, rewritten as staircases before each run
vband0 band0 0 pwl(0 0 1 0)
vband1 band1 0 pwl(0 0 1 0)
vband2 band2 0 pwl(0 0 1 0)
vvti vtune_i 0 pwl(0 {vdd/2} 1 {vdd/2})
vvtp vtune_p 0 pwl(0 {vdd/2} 1 {vdd/2})

* corner readouts for the control block
vcorner corner 0 {vdd}
vfref fref 0 {fref}
btemp temperature 0 v=temper

* start-up kick
* The tank starts 100 mV out of balance, so the operating point drives 24 mA through the coil,
* about the energy of the full swing. The swing is up within the first cycles, and the first
* stair spends its time on the slow gate bias rather than on the start.
.ic v(outp)={0.5*vdd+0.05} v(outn)={0.5*vdd-0.05}

.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* corner
* Values that every run needs are kept in the const plot, because each analysis makes a new
* current plot that hides the vectors of the last one.
op
let temperature_now = v(temperature)
setplot const
let corner_temp = op1.temperature_now
let vdd0 = @vcorner[dc]
let vmid = vdd0/2
let target = 32*@vfref[dc]

* stair timing
* A step of vtune_i or of the band reaches the varactor gates through their AC coupling and
* settles with a time constant near 6 ns. Each stair is therefore read in three 2 ns windows
* after 3 ns, and the post script extrapolates the settled frequency from them.
let tstep = 1/(50*7.2e9)
let ramp = 0.3n
let window = 2n
let stair = ramp + 3n + 3*window
let first = 5n

* A band change leaves the off switches of the bank charging through their weak pull-ups, which
* at ss and 125 C still moves the frequency when the windows start, so that stair settles longer.
let band_settle = 10n

echo "# file temp band vtune_i vtune_p vdd end_s" > vco_stairs.txt

* The runs keep only the vectors that they write. Every node of the three runs at tt would hold
* over 1 GB.
save v(outp) v(outn) i(vddvco)

* Each stair code is band*1000 + vtune_i*100 + vtune_p*10 + supply: vtune_i 0, 1, 2 for 0.3 V,
* vmid and 0.9 V; vtune_p 0, 1 for vmid and half of the stepped supply; supply 0, 1, 2 for the
* corner's value, 30 mV below and 30 mV above.
set full = ( 0000 0100 0200 1200 1100 1000 2000 2100 2200 3200 3100 3000 4000 4100 4200 5200 5100 5000 6000 6100 6200 7200 7100 7000 )
set ends = ( 0000 0200 1200 1000 2000 2200 3200 3000 4000 4200 5200 5000 6000 6200 7200 7000 )
set target_plan = ( 0100 0101 0102 0112 0111 )

* runs: 1 the corner's full table, 2 the corner's end points only, 3 the full table at -40 C,
* 4 the full table at 125 C, 5 the target band
* The deck that includes this part names its runs for a corner at 125 C, at -40 C and at any
* other temperature.
set runs = ( $runs_other )
if corner_temp eq 125
  set runs = ( $runs_hot )
end
if corner_temp eq -40
  set runs = ( $runs_cold )
end

* The band search reads the corner's table only for a target run.
set search = 0
foreach job $runs
  if $job eq 5
    set search = 1
  end
end

set target_band = -1
foreach job $runs
  let run = $job
  let run_temp = corner_temp
  set plan = ( $full )
  let offset = 0
  if run eq 2
    set plan = ( $ends )
  end
  if run eq 3
    let run_temp = -40
  end
  if run eq 4
    let run_temp = 125
  end
  if run eq 5
    set plan = ( $target_plan )
    let offset = 1000*$target_band
  end
  set file = vco_run{$job}.txt

  * The option overrides the header's .temp and is set again after every reset, so each run
  * names its own temperature. The analysis lines of the log show it taking effect.
  reset
  option temp = $&run_temp

  * staircases
  let count = 0
  foreach code $plan
    let count = count + 1
  end
  let band0_points = vector(4*count)
  let band1_points = vector(4*count)
  let band2_points = vector(4*count)
  let vti_points = vector(4*count)
  let vtp_points = vector(4*count)
  let vdd_points = vector(4*count)
  let previous = vector(6)
  let stair_ends = vector(count)
  let last_end = first
  let last_band = -1
  let n = 0
  foreach code $plan
    let c = $code + offset
    let band = floor(c/1000)
    let rest = c - 1000*band
    let vti_code = floor(rest/100)
    let vtp_code = floor((rest - 100*vti_code)/10)
    let supply_code = rest - 100*vti_code - 10*vtp_code
    let supply = vdd0 - 0.03*(supply_code eq 1) + 0.03*(supply_code eq 2)
    let vti = 0.3*(vti_code eq 0) + vmid*(vti_code eq 1) + 0.9*(vti_code eq 2)
    let vtp = vmid*(vtp_code eq 0) + 0.5*supply*(vtp_code eq 1)
    let value = vector(6)
    let value[0] = supply*(band - 2*floor(band/2))
    let value[1] = supply*(floor(band/2) - 2*floor(band/4))
    let value[2] = supply*floor(band/4)
    let value[3] = vti
    let value[4] = vtp
    let value[5] = supply
    let start = last_end
    if n eq 0
      let previous = value
      let start = 0
    end
    let end_time = last_end + stair + band_settle*(last_band ge 0)*(band ne last_band)
    let stair_ends[n] = end_time
    let last_end = end_time
    let last_band = band
    let i = 4*n
    let band0_points[i] = start
    let band0_points[i + 1] = previous[0]
    let band0_points[i + 2] = start + ramp
    let band0_points[i + 3] = value[0]
    let band1_points[i] = start
    let band1_points[i + 1] = previous[1]
    let band1_points[i + 2] = start + ramp
    let band1_points[i + 3] = value[1]
    let band2_points[i] = start
    let band2_points[i + 1] = previous[2]
    let band2_points[i + 2] = start + ramp
    let band2_points[i + 3] = value[2]
    let vti_points[i] = start
    let vti_points[i + 1] = previous[3]
    let vti_points[i + 2] = start + ramp
    let vti_points[i + 3] = value[3]
    let vtp_points[i] = start
    let vtp_points[i + 1] = previous[4]
    let vtp_points[i + 2] = start + ramp
    let vtp_points[i + 3] = value[4]
    let vdd_points[i] = start
    let vdd_points[i + 1] = previous[5]
    let vdd_points[i + 2] = start + ramp
    let vdd_points[i + 3] = value[5]
    let previous = value
    echo "$file $&run_temp $&band $&vti $&vtp $&supply $&end_time" >> vco_stairs.txt
    let n = n + 1
  end
  alter @vband0[pwl] = band0_points
  alter @vband1[pwl] = band1_points
  alter @vband2[pwl] = band2_points
  alter @vvti[pwl] = vti_points
  alter @vvtp[pwl] = vtp_points
  alter @vdd[pwl] = vdd_points
  alter @vddvco[pwl] = vdd_points

  tran $&tstep $&end_time 0 $&tstep
  wrdata $file v(outp) v(outn) i(vddvco)

  * band for the target run
  * The target band is the one whose mean of the two end frequencies lies nearest 32 fref,
  * read roughly from the last window of each end stair of the corner's table.
  if run lt 3
    if $search eq 1
      let lows = vector(8)
      let highs = vector(8)
      let n = 0
      foreach code $plan
        let c = $code
        let band = floor(c/1000)
        let vti_code = floor((c - 1000*band)/100)
        let window_start = stair_ends[n] - window
        unlet edge_first edge_last
        meas tran edge_first when v(outp)=v(outn) rise=1 td=$&window_start
        meas tran edge_last when v(outp)=v(outn) rise=11 td=$&window_start
        if vti_code eq 0
          let lows[band] = 10/(edge_last - edge_first)
        end
        if vti_code eq 2
          let highs[band] = 10/(edge_last - edge_first)
        end
        let n = n + 1
      end
      let errors = abs(0.5*(lows + highs)/target - 1)
      let best = 1
      let best_band = -1
      let b = 0
      while b lt 8
        if errors[b] lt best
          let best = errors[b]
          let best_band = b
        end
        let b = b + 1
      end
      set target_band = "$&best_band"
      echo "target band $target_band"
    end
  end
end

.endc
