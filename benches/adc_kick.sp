railsense adc_kick: a sampling ADC on OUT
.include ../ip/railsense.spice
* Rail, source impedance and exact shunt
Vrail rail0 0 {vrail}
Rsrc  rail0 rsp 20m
Rsh   rsp rsn 25m
* Load 0.44 A, 1.1 A from 61 us, 2.2 A from 121 us, 1 us edges
Iload rsn 0 PWL(0 0.44 60u 0.44 61u 1.1 120u 1.1 121u 2.2 180u 2.2)
* Supply and bias
Vvdd  vdd0 0 {vdd}
Rvdd  vdd0 vdd 1
Ibias vdd ibias 1u
Rib   ibias 0 50meg
Cib   ibias 0 1p
Xdut  rsp rsn out ibias vdd 0 railsense
* Routing on OUT, always there
Cout  out 0 0.3p

* The ADC, the bench's instrument: 2 pF sampled through 200 Ohm, reset in between
* Ten windows of 500 ns every 2 us at each load (30..50 us, 90..110 us, 150..170 us), then one
* window of 6 us (52..58 us, 112..118 us, 172..178 us) that shows the window needed for 1 LSB.
* Each window is preceded by a reset of 1 us to Vreset.
Rsw   out sa 200
Ssmp  sa sb csmp 0 adcsw
Sen   sb cs cen 0 adcsw
Slong sa cs clong 0 adcsw
Cs    cs 0 2p
Srst  cs rr crst 0 adcsw
Sfree rr vreset cfree 0 adcsw
Vreset vreset 0 dc 0
Vsmp  csmp 0 PULSE(0 1 1.5u 1n 1n 0.498u 2u)
Vrst  crst 0 PULSE(0 1 0.5u 1n 1n 0.998u 2u)
Ven   cen 0 PWL(0 0 29.9u 0 29.901u 1 49.9u 1 49.901u 0 89.9u 0 89.901u 1 109.9u 1 109.901u 0
+ 149.9u 0 149.901u 1 169.9u 1 169.901u 0)
Vlong clong 0 PWL(0 0 51.5u 0 51.501u 1 57.5u 1 57.501u 0 111.5u 0 111.501u 1 117.5u 1 117.501u 0
+ 171.5u 0 171.501u 1 177.5u 1 177.501u 0)
* Resets pause during the long windows
Vfree cfree 0 PWL(0 1 51.5u 1 51.501u 0 57.5u 0 57.501u 1 111.5u 1 111.501u 0 117.5u 0 117.501u 1
+ 171.5u 1 171.501u 0 177.5u 0 177.501u 1)
.model adcsw sw vt=0.5 vh=0.1 ron=1 roff=1e12
* Mismatch flag
Vmm   mmflag 0 {MC_MM_SWITCH}
.save v(out) v(cs) v(mmflag)
.control
set num_threads=1
let lsb = 1.8 / 4096
let worst_up = 0
let worst_down = 0
* Per start: sampled error at each load, and the window for 1 LSB
* Figures: err_LOAD_START_mv and window_LOAD_START_us; LOAD 440ma, 1100ma or 2200ma; START up
* (the capacitor charged up from 0 V) or down (from 1.8 V, another channel's value)
foreach vr 0 1.8
  echo "adc_kick: capacitor reset to $vr V"
  set st = "down"
  if $vr = 0
    set st = "up"
  end
  alter vreset dc = $vr
  tran 2n 180u 0 10n
  let bad = 0
  let k = 0
  while k lt 3
    let t0 = 60u * k
    let il = 0.44 + 0.66 * k + 0.44 * (k eq 2)
    let ref = -99
    let vs = -99
    let dend = -99
    * OUT before the sampling starts
    let t1 = t0 + 25u
    let t2 = t0 + 29.5u
    meas tran ref avg v(out) from=$&t1 to=$&t2
    * End of the tenth window
    let ts = t0 + 48u - 1n
    meas tran vs find v(cs) at=$&ts
    * Long window, opening at t0 + 52 us
    let tw = t0 + 51.5u
    let te = t0 + 57.5u
    let dev = abs(v(cs) - ref)
    meas tran dend find dev at=$&te
    let tl = -99
    meas tran tl when dev=$&lsb cross=LAST from=$&tw to=$&te
    let win = 1.1 * (0.05 + 0.2 * v(mmflag)[0])
    if ref = -99 or vs = -99 or dend = -99
      echo "adc_kick: a measure failed at load $&il A"
      let bad = 1
    else
      if abs(ref - 0.5 * il) gt win
        echo "adc_kick: the channel does not run, $&ref V at $&il A"
        let bad = 1
      end
    end
    if bad = 0
      let err = 1000 * (vs - ref)
      * A sample still outside 1 LSB at the end of the long window reads as 6 us
      if dend gt lsb or tl = -99
        let need = 6
      else
        let need = 1e6 * (tl - tw)
      end
      if k = 0
        set ld = "440ma"
      end
      if k = 1
        set ld = "1100ma"
      end
      if k = 2
        set ld = "2200ma"
      end
      echo err_{$ld}_{$st}_mv = $&err
      echo window_{$ld}_{$st}_us = $&need
      * Keep the largest error of each start, with its sign
      set run = $curplot
      setplot const
      let latest = {$run}.err
      if $vr = 0
        if abs(latest) gt abs(worst_up)
          let worst_up = latest
        end
      else
        if abs(latest) gt abs(worst_down)
          let worst_down = latest
        end
      end
      setplot $run
    end
    let k = k + 1
  end
  if bad = 1
    echo "adc_kick: no figure"
    quit
  end
end
echo "err_up_mv = $&const.worst_up"
echo "err_down_mv = $&const.worst_down"
.endc
.end
