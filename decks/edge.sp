  * @LABEL@ EDGE @HISTORY@
@LEVELS@
  let window = 2*$s*@RAMP@ + @WINDOW@*($c + @SELF@)*@VDD@/$drive_@EDGE@
  if window < $floor_@EDGE@
   let window = $floor_@EDGE@
  end
  set window = "$&window"
  set tries_@EDGE@ = 0
  set settled = 0
  while $settled = 0
   reset
   let step = $window/@STEPS@
   let stop = @START@ + $window
   let finish = stop + @MARGIN@
   set step = "$&step"
   set stop = "$&stop"
   set finish = "$&finish"
   tran $step $finish
   meas tran end find v(@OUTPUT@) at=$stop
   let distance = abs(end - @LEVEL@)
   set distance = "$&distance"
   echo irvex_window @CASE@ @EDGE@ $s $c $window $step $drive_@EDGE@ $distance
   if distance < @SETTLE@
    set settled = 1
   else
    let tries = $tries_@EDGE@ + 1
    set tries_@EDGE@ = "$&tries"
    if $tries_@EDGE@ > @RETRIES@
     echo irvex_unsettled @CASE@ @EDGE@ $s $c $distance
     set settled = 1
    else
     let window = 2*$window
     set window = "$&window"
    end
   end
  end
  set floor_@EDGE@ = "$window"
@MEASURES@
@REFINE@
  destroy all
