Rioma phase detector decisions

.param per=10n
.param t0=2n
.param tclk=200p
.param tdata=30p
.param lead=5p
.param skew=0
.param trise={t0+tclk/2-tdata/2+skew}

.options method=trap

* SUPPLY
vdd vdd 0 {vdd}

* REFERENCE CLOCK
vck cks 0 pulse(0 {vdd} {t0} {tclk} {tclk} {per/2-tclk} {per})
rck cks clk 150
cwire_clk clk 0 15f

* DIVIDER OUTPUTS
* fb leads ref by lead in the first cycle of each pair and lags it by lead in the second
vd ds 0 pwl(0 0 {trise-lead} 0 {trise-lead+tdata} {vdd} {trise+per/2} {vdd} {trise+per/2+tdata} 0
+ {trise+per+lead} 0 {trise+per+lead+tdata} {vdd} {trise+1.5*per} {vdd} {trise+1.5*per+tdata} 0 {2*per} 0) r=0
vdb dbs 0 pwl(0 {vdd} {trise-lead} {vdd} {trise-lead+tdata} 0 {trise+per/2} 0 {trise+per/2+tdata} {vdd}
+ {trise+per+lead} {vdd} {trise+per+lead+tdata} 0 {trise+1.5*per} 0 {trise+1.5*per+tdata} {vdd} {2*per} {vdd}) r=0
rd ds d 300
rdb dbs db 300
cwire_d d 0 20f
cwire_db db 0 20f

* DETECTOR
xpd clk d db early vdd 0 bbpd
clogic_early early 0 5f

.control
set num_threads=1
set failed = 0
set checked = ( 3 4 5 6 )

* PIN SKEW
tran 0.5p 65n 0 0.5p
let vth = v(vdd)[0]/2
set vth = $&vth
let error = 0
foreach k $checked
  let t_cks = -1
  let t_ds = -1
  let t_ck = -1
  let t_d = -1
  meas tran t_cks when v(cks)=$vth rise=$k > /dev/null
  meas tran t_ds when v(ds)=$vth rise=$k > /dev/null
  meas tran t_ck when v(clk)=$vth rise=$k > /dev/null
  meas tran t_d when v(d)=$vth rise=$k > /dev/null
  if t_cks < 0 | t_ds < 0 | t_ck < 0 | t_d < 0
    echo "error: an edge of cycle $k was not found"
    set failed = 1
  end
  let error = error + ((t_ck - t_d) - (t_cks - t_ds))/4
end
set skew = $&error
alterparam skew = $skew

* DECISIONS
* Each lead runs six cycles and judges the last four, where early must alternate.
set resolution = 0
set resolved = 1
foreach lead 5 2 1 0.5
  let lead_s = $lead*1e-12
  set lead_s = $&lead_s
  alterparam lead = $lead_s
  reset
  tran 0.5p 65n 0 0.5p
  let errors = 0
  let worst_delay = 0
  let worst_skew = 0
  foreach k $checked
    let t_ck = -1
    let t_d = -1
    meas tran t_ck when v(clk)=$vth rise=$k > /dev/null
    meas tran t_d when v(d)=$vth rise=$k > /dev/null
    if t_ck < 0 | t_d < 0
      echo "error: an edge of cycle $k was not found"
      set failed = 1
      let t_ck = 0
    end
    let lead_pin = t_ck - t_d
    let worst_skew = max(worst_skew, abs(abs(lead_pin) - $lead_s))
    let t_sample = t_ck + 4.8n
    let early_sampled = -1
    meas tran early_sampled find v(early) at=$&t_sample > /dev/null
    let t_before = t_ck - 0.2n
    let early_before = -1
    meas tran early_before find v(early) at=$&t_before > /dev/null
    if early_sampled < 0 | early_before < 0
      echo "error: early was not sampled in cycle $k"
      set failed = 1
    end
    if (lead_pin > 0) ne (early_sampled > $vth)
      let errors = errors + 1
    end
    if (early_before > $vth) ne (early_sampled > $vth)
      let t_q = -1
      meas tran t_q when v(early)=$vth cross=1 td=$&t_ck > /dev/null
      let worst_delay = max(worst_delay, t_q - t_ck)
    end
  end
  if worst_skew > 0.2e-12
    echo "error: pin leads are off their target by up to $&worst_skew s"
    set failed = 1
  end
  if $lead = 5
    set sign_errors = $&errors
    set delay = $&worst_delay
    let supply_current = 1
    meas tran supply_current avg i(vdd) from=20n to=60n > /dev/null
    if supply_current >= 0
      echo "error: supply current was not measured"
      set failed = 1
    end
    let power = -1e6*supply_current*2*$vth
    set power = $&power
  end
  if errors > 0
    set resolved = 0
  end
  if $resolved = 1
    set resolution = $lead
  end
end

* FIGURES
if $failed = 0
  let clk_to_q = 1e12*$delay
  echo "sign_errors = $sign_errors"
  if $sign_errors = 0
    echo "clk_to_q_ps = $&clk_to_q"
  end
  if $resolution > 0
    echo "resolution_ps = $resolution"
  end
  echo "power_uw = $power"
else
  quit 1
end
.endc
.end
