* code search, shared by the ac, noise, im3 and main decks
* It needs $target (Hz) and the source vcode, and leaves $code set and applied.
.control
* binary search for the code that peaks nearest the channel; f0 falls as the code rises
set lo = 0
set hi = 63
set flo = 0
set fhi = 0
set step = 0
set final = 0
while $step < 12
  if $final = 0
    if $step = 0
      set code = $lo
    else
      if $step = 1
        set code = $hi
      else
        let tmp = floor(($lo + $hi) / 2)
        set code = "$&tmp"
      end
    end
  end
  alter vcode dc = $code
  if $final = 1
    set step = 99
  else
    * peak frequency from the -0.5 dB points
    ac dec 40 10e6 2e9
    let g = db(v(outp) - v(outn))
    meas ac gmax max g
    let gtop = g - gmax + 0.5
    meas ac fa when gtop=0 rise=1
    meas ac fb when gtop=0 fall=LAST
    let tmp = sqrt(fa * fb)
    set fpk = "$&tmp"
    destroy
    if $step = 0
      set flo = $fpk
    end
    if $step = 1
      set fhi = $fpk
    end
    if $step > 1
      if $fpk > $target
        set lo = $code
        set flo = $fpk
      else
        set hi = $code
        set fhi = $fpk
      end
    end
    let tmp = $step + 1
    set step = "$&tmp"

    * nearest on a log scale; an end code stands when the channel is out of reach
    if $step = 2
      if $flo < $target
        set code = 0
        set final = 1
      end
      if $fhi > $target
        set code = 63
        set final = 1
      end
    end
    if $final = 0
      if $step > 1
        if $hi - $lo < 2
          let dlo = abs(ln($flo / $target))
          let dhi = abs(ln($target / $fhi))
          if dlo < dhi
            set code = $lo
          else
            set code = $hi
          end
          set final = 1
        end
      end
    end
  end
end
alter vcode dc = $code
.endc
