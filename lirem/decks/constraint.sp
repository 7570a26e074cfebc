* @title
.lib "@models" @section
.include "@netlist"
.temp @temp
.options method=gear noinit

* skew: release minus clock edge, each at its input threshold (ps)
.param vdd=@vdd
.param skew=0 rclk=@rclk0 rrel=@rrel0
.param thc=@clock_threshold thr=@release_threshold
.param t50={@lead + max(rclk*thc, rrel*thr - skew)}
.param tclk0={t50 - rclk*thc}
.param trel0={t50 + skew - rrel*thr}

vpwr vpwr 0 {vdd}
vclk @clock_node 0 pwl(0 @clock_from {tclk0*1e-12} @clock_from {(tclk0+rclk)*1e-12} @clock_to)
vrel @release_node 0 pwl(0 0 {trel0*1e-12} 0 {(trel0+rrel)*1e-12} {vdd})
@static_sources
xdut @instance
cload @output_node 0 @load

.control
set num_threads=1

* table points; a point with no seed of its own starts from the one before it, so they come in neighbour order
set ilist = ( @ilist )
set jlist = ( @jlist )
set rclist = ( @rclist )
set rrlist = ( @rrlist )

* seeds: a point with a half width above zero starts around its own centre, else around its neighbour's result
set clist = ( @clist )
set hlist = ( @hlist )

* modes: 0 searches the point, 1 only checks that its two seed ends give opposite verdicts
set mlist = ( @mlist )

* settings: sense +1 recovery (passes at the lower skew), -1 removal
setplot const
let npoints = @npoints
let sense = @sense
let pushout = @pushout
let fraction = @fraction
let secant = @secant
let resolution = @resolution
let maxsteps = @max_steps
let maxgrow = @max_grow

* search state, made in the const plot so that it outlives each transient's plot
let npt = 1
let centre = @first_centre
let half = @first_half
let start = 1
let refclk = -1
let ref = -1
let runs = 0
let first = 0
let rc = 0
let rr = 0
let pa = 0
let pb = 0
let ka = 0
let kb = 0
let va = 0
let vb = 0
let da = 0
let db = 0
let ma = 0
let mb = 0
let grow = 0
let steps = 0
let last = 0
let role = 0
let x = 0
let t50 = 0
let qend = 0
let glitch = 0
let dly = 0
let ok = 0
let defined = 0
let margin = 0
let check = 0
let next = 0
let mode = 0
let hc = 0
let hr = 0
let ec = 0
let er = 0
let stop = 0
let tlast = 0
let need = 0
let w = 0
let guess = 0
let low = 0
let high = 0
let used = 0

while const.npt le const.npoints
  set kk = "$&const.npt"
  set i = $ilist[$kk]
  set j = $jlist[$kk]
  let const.rc = $rclist[$kk]

  * start a point: bracket ends around the centre
  if const.start ne 0
    let const.start = 0
    if $hlist[$kk] gt 0
      let const.centre = $clist[$kk]
      let const.half = $hlist[$kk]
    end
    let const.mode = $mlist[$kk]
    let const.pa = const.centre - const.sense*const.half
    let const.pb = const.centre + const.sense*const.half
    let const.ka = 0
    let const.kb = 0
    let const.grow = 0
    let const.steps = 0
    let const.last = 0
    let const.first = const.runs
    let const.role = 1
    if const.pushout*(const.sense gt 0)*(const.refclk ne const.rc) ne 0
      let const.role = 0
    end
  end

  * skew of this run; the reference takes one release ramp for every point, so that it follows the clock ramp alone
  set rrun = $rrlist[$kk]
  if const.role eq 0
    let const.x = -5000
    set rrun = @reference_ramp
  end
  let const.rr = $rrun
  if const.role eq 1
    let const.x = const.pa
  end
  if const.role eq 2
    let const.x = const.pb
  end
  set sk = "$&const.x"
  let const.x = $sk
  alterparam rclk = $rclist[$kk]
  alterparam rrel = $rrun
  alterparam skew = $sk

  * window: @lead ps before the first edge to @tail ps after the later one
  let const.hc = const.rc*@clock_threshold
  let const.hr = const.rr*@release_threshold - const.x
  let const.t50 = @lead + (const.hc ge const.hr)*const.hc + (const.hc lt const.hr)*const.hr
  let const.ec = const.t50 - const.hc + const.rc
  let const.er = const.t50 + const.x - const.rr*@release_threshold + const.rr
  let const.need = ((const.ec ge const.er)*const.ec + (const.ec lt const.er)*const.er + @tail)*1e-12
  let const.stop = ceil(const.need*1e12 + 10)*1e-12
  set tstop = "$&const.stop"
  let const.stop = $tstop
  reset
  tran @step $tstop 0 @step
  let const.runs = const.runs + 1

  * ngspice can stop with "timestep too small" where a step lands a hair before a ramp corner, so run
  * that skew once more at 0.9 of the step (DR-10 holds 1 and 0.7 ps to 0.2 ps); a second stop fails.
  * A stop past the window leaves the data whole, and the end line reports where it came.
  let const.tlast = time[length(time)-1]
  if const.tlast lt const.need
    echo "lirem retry $i $j $&const.x $&const.tlast"
    destroy all
    tran @retry_step $tstop 0 @retry_step
    let const.tlast = time[length(time)-1]
    if const.tlast lt const.need
      echo "lirem fail $i $j the transient stopped at $&const.tlast s, short of $&const.need s"
      quit 1
    end
  end
  echo "lirem end $i $j $&const.tlast"

  * verdict on the normalised output: 0 forced, 1 stored
  let qn = @stored_level
  let const.qend = qn[length(qn)-1]
  let const.glitch = vecmax(qn)
  let const.dly = -1
  if const.qend ge 0.9
    * meas keeps tq to 7 digits, so a sample between the rounded and the true crossing would read as a fall
    * back below half; samples within a millionth of tq are counted as before the crossing
    meas tran tq when qn=0.5 rise=1
    let tail = qn + 2*(time lt tq*(1 + 1e-6))
    if vecmin(tail) ge 0.5
      let const.dly = tq*1e12 - const.t50
    end
  end
  destroy all

  let const.ok = 0
  let const.defined = 0
  let const.margin = 0
  if const.sense gt 0
    if const.dly ge 0
      let const.ok = 1
      if const.pushout ne 0
        let const.defined = 1
        let const.margin = (1 + const.fraction)*const.ref - const.dly
        let const.ok = const.margin ge 0
      end
    end
  else
    if const.qend le 0.1
      let const.ok = const.glitch lt 0.5
      if const.pushout ne 0
        let const.defined = 1
        let const.margin = const.fraction - const.glitch
        let const.ok = const.margin ge 0
      end
    end
  end
  echo "lirem step $i $j $&const.role $&const.x $&const.ok $&const.dly $&const.glitch"

  * reference: clock-to-output with the release 5 ns ahead
  let const.check = 0
  let const.next = 0
  if const.role eq 0
    if const.dly lt 0
      echo "lirem fail $i $j the reference run did not store the data"
      quit 1
    end
    let const.ref = const.dly
    let const.refclk = const.rc
    echo "lirem reference $i $j $&const.ref"
    let const.role = 1
  else
    if const.role eq 1
      let const.va = const.ok
      let const.da = const.defined
      let const.ma = const.margin
      let const.ka = 1
      let const.role = 2
      let const.check = const.kb
    else
      if const.role eq 2
        let const.vb = const.ok
        let const.db = const.defined
        let const.mb = const.margin
        let const.kb = 1
        let const.check = 1
      else
        * narrowing step, with the Illinois halving of a twice-kept end
        let const.steps = const.steps + 1
        if const.ok eq 1
          let const.pa = const.x
          let const.da = const.defined
          let const.ma = const.margin
          if const.last eq 1
            let const.mb = const.mb/2
          end
          let const.last = 1
        else
          let const.pb = const.x
          let const.db = const.defined
          let const.mb = const.margin
          if const.last eq 2
            let const.ma = const.ma/2
          end
          let const.last = 2
        end
        let const.next = 1
      end
    end
  end

  * check: the seed ends agree with the prediction when they give opposite verdicts in the right order
  if const.check*const.mode ne 0
    if const.va*(1 - const.vb) ne 0
      echo "lirem agree $i $j $&const.pa $&const.pb"
    else
      echo "lirem disagree $i $j $&const.va $&const.vb"
    end
    let const.check = 0
    let const.npt = const.npt + 1
    let const.start = 1
  end

  * bracket: opposite verdicts, or double towards the side that is missing
  if const.check ne 0
    if const.va*(1 - const.vb) ne 0
      let const.next = 1
    else
      if const.vb*(1 - const.va) ne 0
        echo "lirem fail $i $j inverted bracket: $&const.pa fails and $&const.pb passes"
        quit 1
      end
      if const.grow ge const.maxgrow
        echo "lirem fail $i $j no bracket after $&const.grow doublings: both ends give $&const.va"
        quit 1
      end
      let const.grow = const.grow + 1
      let const.w = abs(const.pb - const.pa)
      if const.va eq 1
        let const.pa = const.pb
        let const.da = const.db
        let const.ma = const.mb
        let const.pb = const.pb + const.sense*2*const.w
        let const.kb = 0
        let const.role = 2
      else
        let const.pb = const.pa
        let const.vb = const.va
        let const.db = const.da
        let const.mb = const.ma
        let const.pa = const.pa - const.sense*2*const.w
        let const.ka = 0
        let const.role = 1
      end
    end
  end

  * next skew, or the end of the point
  if const.next ne 0
    let const.w = abs(const.pb - const.pa)
    if const.w lt const.resolution
      let const.used = const.runs - const.first
      echo "lirem point $i $j $&const.pa $&const.pb $&const.steps $&const.used $&const.ref"
      let const.centre = const.pa
      let const.half = @next_half
      let const.npt = const.npt + 1
      let const.start = 1
    else
      if const.steps ge const.maxsteps
        echo "lirem fail $i $j $&const.steps steps left a bracket of $&const.w ps"
        quit 1
      end
      let const.x = (const.pa + const.pb)/2
      * a secant guess inside the bracket is kept 0.4 of the resolution off either end, so that a guess
      * that lands next to the root closes the bracket on the next run instead of creeping up to it
      if const.secant*const.da*const.db ne 0
        let const.guess = const.pb - const.mb*(const.pb - const.pa)/(const.mb - const.ma)
        let const.low = (const.pa lt const.pb)*const.pa + (const.pa ge const.pb)*const.pb
        let const.high = (const.pa lt const.pb)*const.pb + (const.pa ge const.pb)*const.pa
        if (const.guess gt const.low)*(const.guess lt const.high) ne 0
          let const.low = const.low + 0.4*const.resolution
          let const.high = const.high - 0.4*const.resolution
          let const.x = (const.guess lt const.low)*const.low + (const.guess ge const.low)*const.guess
          let const.x = (const.x gt const.high)*const.high + (const.x le const.high)*const.x
        end
      end
      let const.role = 3
    end
  end
end
echo "lirem done $&const.runs"
quit 0
.endc
.end
