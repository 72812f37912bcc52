* point @KEY@
@SET_RELATED@
let au_ref = 0

* the longest separation must pass and gives the reference delay
let au_sep = @TOP@
@RUN@
if au_pass eq 0
  echo error: @LABEL@ at @KEY@ does not pass at the top of its bracket
end
let au_lo = @LO@
let au_hi = @HI@
@HIGH@
* the bottom of the bracket must fail
let au_sep = au_lo
@RUN@
if au_pass eq 1
  echo error: @LABEL@ at @KEY@ already passes at the bottom of its bracket
end

* halve the bracket down to the resolution, keeping the passing end
repeat @STEPS@
  if au_hi - au_lo le @RESOLUTION@
    break
  end
  let au_sep = (au_lo + au_hi) / 2
@RUN@
  if au_pass eq 1
    let au_hi = au_sep
  else
    let au_lo = au_sep
  end
end
* report the passing end on a 10 fs grid at or above it, so that its six printed digits still pass
let au_hi = ceil(au_hi / 1e-14) * 1e-14
echo constraint @KEY@ = $&au_hi
let au_done = au_done + 1
