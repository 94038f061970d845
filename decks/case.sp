* CASE @CASE@: @RELATED@ to @OUTPUT@, @STATE@
@SIDES@
alterparam @PROBE@ = 1
reset
dc @SOURCE@ 0 @VDD@ @VDD@
let drive = abs(i(@PROBE_SOURCE@))
let drive_up = drive[1]
let drive_down = drive[0]
set drive_up = "$&drive_up"
set drive_down = "$&drive_down"
destroy all
alterparam @PROBE@ = 1e12
foreach s @SLEWS@
 foreach c @LOADS@
  let wr = 2*$s*@RAMP@ + @WINDOW@*($c + @SELF@)*@VDD@/$drive_up
  let wf = 2*$s*@RAMP@ + @WINDOW@*($c + @SELF@)*@VDD@/$drive_down
  set wr = "$&wr"
  set wf = "$&wf"
  set tries = 0
  set settled = 0
  while $settled = 0
   alterparam slew = $s
   alterparam @LOAD@ = $c
   alterparam wrise = $wr
   alterparam wfall = $wf
   reset
   let step = ($wr + $wf)/@STEPS@
   let stop = @TD@ + $wr + $wf
   let t1 = @TD@ + $wr
   let finish = stop + 2*step
   set step = "$&step"
   set stop = "$&stop"
   set t1 = "$&t1"
   set finish = "$&finish"
   tran $step $finish
   meas tran end_up find v(@OUTPUT@) at=$t1
   meas tran end_down find v(@OUTPUT@) at=$stop
   if abs(end_up - @LEVEL_UP@) < @SETTLE@ & abs(end_down - @LEVEL_DOWN@) < @SETTLE@
    set settled = 1
   else
    let tries = $tries + 1
    set tries = "$&tries"
    if $tries > @RETRIES@
     echo irvex_unsettled @CASE@ $s $c
     set settled = 1
    end
    let wr = 2*$wr
    let wf = 2*$wf
    set wr = "$&wr"
    set wf = "$&wf"
   end
  end
@MEASURES@
  destroy all
 end
end
