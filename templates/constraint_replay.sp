* replay @KEY@
@SET_RELATED@
let au_ref = 0

* the top of the bracket must pass and gives the reference delay
let au_sep = @TOP@
@RUN@
if au_pass eq 0
  echo error: @LABEL@ at @KEY@ does not pass at the top of its bracket
end
@SEPARATIONS@
