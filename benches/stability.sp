* stability: loop gain of the mid-rail buffer in the normal, charge and release states, and of the precharge buffer
.include ../cells/bias_tree.spice
.include ../cells/biquad_core.spice
.param release_level=1 boost_level=0 pin_side=57.7u

VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vdd_digital}
.include common/ibias.inc

* static controls through kit buffers on VDDD
VBIAS_ON BIAS_ON_D 0 {vdd_digital}
VRELEASE RELEASE_D 0 {release_level*vdd_digital}
VBOOST BOOST_D 0 {boost_level*vdd_digital}
XBBIAS BIAS_ON BIAS_ON_D VDDD 0 sg13g2_buf_1
XBRELEASE RELEASE RELEASE_D VDDD 0 sg13g2_buf_1
XBBOOST BOOST BOOST_D VDDD 0 sg13g2_buf_1

* the macro's blocks, with each buffer's feedback input on its own node
* While charging, the precharge buffer drives VA and VO through the gates and the mid-rail
* buffer drives the VCM pin alone.
XSW VDDA 0 BIAS_ON RELEASE BOOST VDDG VDDR BST BSTB PRECHARGE PRECHARGE_B VCM VPRE OUT VA VB VO switch_bank
XTREE VDDG 0 IBIAS VTAIL VPFIX bias_tree
XCORE VDDG 0 VTAIL IN VA VB VO biquad_core
XBUF VDDG 0 VDDR VPFIX BST BSTB PRECHARGE VCM FB midrail_buffer
XPRE VDDG 0 VPFIX BSTB PRECHARGE PRECHARGE_B IN VPRE FBP precharge_buffer
XFOL VDDG 0 VPFIX VO OUT output_follower

* loop probe at FB, a series voltage and a shunt current
* At MHz the gate on FB is no longer a high impedance beside a bare VCM node, and the
* voltage ratio alone reads far too high there. Both injections give the true loop gain.
VINJ FB VCM dc 0 ac 0
IINJ 0 FB dc 0 ac 0
VINJP FBP VPRE dc 0 ac 0
IINJP 0 FBP dc 0 ac 0

* VCM pin, 5 pF or bare (a minimum cap_cmim), the front end's 100 kOhm into IN, and the sampling capacitor
XCPIN VCM 0 cap_cmim w={pin_side} l={pin_side}
EREF NREF 0 VCM 0 1
RIN NREF IN 100k
XCL OUT 0 cap_cmim w=25.8u l=25.8u

.control
* Each state runs with the 5 pF pin and with a bare pin, which the wake-up bench has.
* The margin is taken at every 0 dB crossing, since a second crossover near 1 MHz
* can follow a good first one.
foreach index 0 1 2 3
  if $index = 0
    set state = normal
    alterparam release_level=1
    alterparam boost_level=0
  end
  if $index = 1
    set state = charge
    alterparam release_level=0
    alterparam boost_level=1
  end
  if $index = 2
    set state = release
    alterparam release_level=1
    alterparam boost_level=1
  end
  if $index = 3
    set state = precharge
    alterparam release_level=0
    alterparam boost_level=1
  end
  let crossings = 0
  let worst = 360
  let worst_hz = 0
  foreach side 57.7u 1.14u
    alterparam pin_side=$side
    reset

    * voltage injection
    if $index = 3
      alter @vinjp[acmag]=1
      alter @iinjp[acmag]=0
      ac dec 20 1 100meg
      let voltage_ratio = -v(vpre)/v(fbp)
    else
      alter @vinj[acmag]=1
      alter @iinj[acmag]=0
      ac dec 20 1 100meg
      let voltage_ratio = -v(vcm)/v(fb)
    end
    set voltage_plot = $curplot

    * current injection
    if $index = 3
      alter @vinjp[acmag]=0
      alter @iinjp[acmag]=1
      ac dec 20 1 100meg
      let current_ratio = i(vinjp)/(1 - i(vinjp))
      alter @iinjp[acmag]=0
    else
      alter @vinj[acmag]=0
      alter @iinj[acmag]=1
      ac dec 20 1 100meg
      let current_ratio = i(vinj)/(1 - i(vinj))
      alter @iinj[acmag]=0
    end
    let voltage_ratio = {$voltage_plot}.voltage_ratio
    let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
    let loop_db = db(loop)
    let loop_phase = 180/pi*cph(loop)
    let hz = real(frequency)

    * margin at each crossing, with the phase unwrapped from 1 Hz
    let k = 1
    let n = length(loop_db)
    while k < n
      let before = loop_db[k-1]
      let after = loop_db[k]
      if before*after le 0 and before ne after
        let x = before/(before - after)
        let margin = 180 + loop_phase[k-1] + x*(loop_phase[k] - loop_phase[k-1])
        let crossings = crossings + 1
        if margin lt worst
          let worst = margin
          let worst_hz = hz[k-1]*(hz[k]/hz[k-1])^x
        end
      end
      let k = k + 1
    end
  end

  * no crossing leaves the figure unset, so the run fails
  if crossings gt 0
    let phase_margin_{$state}_deg = worst
    let crossover_{$state}_hz = worst_hz
  end
  print phase_margin_{$state}_deg crossover_{$state}_hz
end
rusage time
.endc
