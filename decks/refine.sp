  * SECOND TRANSIENT ACROSS A FAST OUTPUT EDGE
  let spanned = $slew_@EDGE@/$step
  if spanned < @LEAST@
   meas tran input_time when v(@RELATED@)=@INPUT_LEVEL@ @INPUT_EDGE@=1
   meas tran output_time when v(@OUTPUT@)=@FAR_LEVEL@ @OUTPUT_EDGE@=1
   let last = output_time
   if input_time > output_time
    let last = input_time
   end
   let finish = last + $slew_@EDGE@ + 2*$step
   let step = $slew_@EDGE@/@STEPS@
   set step = "$&step"
   set finish = "$&finish"
   reset
   tran $step $finish
   echo irvex_refine @CASE@ @EDGE@ $s $c $step $finish
@MEASURES@
  end
