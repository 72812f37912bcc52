* strike @STRIKE@ state @STATE@ around @AROUND@ @NOMINAL@
@SET_INPUTS@
let au_lo = @LOW@
let au_hi = @HIGH@
let au_width = @WIDTH@
let au_q = au_hi
let au_grow = 0
let au_steps = 0
let au_none = 0
let au_lost = 0
let au_flip = 0
let au_checked = 0
let au_amp = 0
@INIT_AMPLITUDE@

* raise the top of the bracket until the strike flips
repeat @RISES@
  let au_q = au_hi
@RUN@
  if au_lost eq 1
    break
  end
  if au_flip eq 1
    break
  end
  if au_hi ge @QMAX@
    let au_none = 1
    break
  end
  let au_lo = au_hi
  let au_width = 2 * au_width
  let au_hi = @NOMINAL@ + au_width
  if au_hi gt @QMAX@
    let au_hi = @QMAX@
  end
  let au_grow = au_grow + 1
end
if au_flip + au_none + au_lost eq 0
  echo error: strike @STRIKE@ @STATE@ neither flipped nor reached qmax
end

* lower the bottom until the strike holds, unless the top was raised
* A strike that still flips at a bottom of zero flips at no charge and is lost.
if au_none + au_lost eq 0
  if au_grow eq 0
    repeat @FALLS@
      let au_q = au_lo
@RUN@
      if au_flip eq 0
        break
      end
      if au_lo le 0
        echo lost: strike @STRIKE@ @STATE@ flips at no charge
        let au_lost = 1
        break
      end
      let au_hi = au_lo
      let au_width = 2 * au_width
      let au_lo = @NOMINAL@ - au_width
      if au_lo lt 0
        let au_lo = 0
      end
      let au_grow = au_grow + 1
    end
  end
end

* halve the bracket down to the resolution
if au_none + au_lost eq 0
  repeat @STEPS@
    if au_hi - au_lo le @RESOLUTION@
      break
    end
    let au_q = (au_lo + au_hi) / 2
@RUN@
    if au_flip eq 1
      let au_hi = au_q
    else
      let au_lo = au_q
    end
    let au_steps = au_steps + 1
  end
  let au_q = (au_lo + au_hi) / 2
end
@CLEAR_AMPLITUDE@
if au_lost eq 1
  echo qcrit @STRIKE@ @STATE@ = lost
  echo bracket @STRIKE@ @STATE@ = $&au_q lost 0
else
  if au_none eq 1
    echo qcrit @STRIKE@ @STATE@ = none
    echo bracket @STRIKE@ @STATE@ = $&au_hi none 0
  else
    echo qcrit @STRIKE@ @STATE@ = $&au_q
    echo bracket @STRIKE@ @STATE@ = $&au_lo $&au_hi $&au_steps
  end
end
echo widen @STRIKE@ @STATE@ = $&au_grow
let au_done = au_done + 3
