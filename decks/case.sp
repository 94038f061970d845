* CASE @CASE@: @RELATED@ to @OUTPUT@, @STATE@
@SIDES@
alterparam from_@RELATED@ = 0
alterparam to_@RELATED@ = 0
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
 set floor_up = 0
 set floor_down = 0
 foreach c @LOADS@
  alterparam slew = $s
@LOADING@
@UP@
@DOWN@
  let tries = $tries_up + $tries_down
  set tries = "$&tries"
@REPORT@
 end
end
