* code search, shared by the ac, noise, im3 and main decks
* It needs $target (Hz), $range (0 or 1), the source vrangesel and the bit sources vb0 to vb5, and
* leaves $code set and applied.
.control
if $?target = 0
  echo "search: target is not set"
  quit 1
end
if $?range = 0
  echo "search: range is not set"
  quit 1
end
if $range <> 0
  if $range <> 1
    echo "search: range $range is neither 0 nor 1"
    quit 1
  end
end
alter vrangesel dc = $range

* peak frequency of every code measured so far, both ranges, 0 where not measured
* Each AC run solves a new operating point, so a code is measured once per deck run and channels of
* the same range share the end codes.
if $?search_ready = 0
  setplot const
  let search_peaks = vector(128) * 0
  set search_ready = 1
end

* bracket: lo peaks above the channel and hi at or below it, since f0 falls as the code rises
* The end codes come first. Inside the bracket the next code is interpolated on 1/f0, which is close
* to linear in the code, so a channel in reach takes about two more AC runs. After three runs that
* move the same end, the bracket is halved instead.
set lo = 0
set hi = 63
set flo = 0
set fhi = 0
set step = 0
set final = 0
set side = -1
set repeats = 0
while $final = 0
  if $step = 0
    set code = 0
  end
  if $step = 1
    set code = 63
  end
  if $step > 1
    let tmp = floor($lo + ($hi - $lo) * (1 / $target - 1 / $flo) / (1 / $fhi - 1 / $flo))
    if $repeats > 2
      let tmp = floor(($lo + $hi) / 2)
    end
    if tmp < $lo + 1
      let tmp = $lo + 1
    end
    if tmp > $hi - 1
      let tmp = $hi - 1
    end
    set code = "$&tmp"
  end

  * peak frequency from the -0.5 dB points
  let tmp = const.search_peaks[64 * $range + $code]
  set fpk = "$&tmp"
  if $fpk = 0
    foreach bit 0 1 2 3 4 5
      let tmp = floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1))
      alter vb$bit dc = $&tmp
    end
    ac dec 40 10e6 2e9
    let g = db(v(outp) - v(outn))
    meas ac gmax max g
    let gtop = g - gmax + 0.5
    meas ac fa when gtop=0 rise=1
    meas ac fb when gtop=0 fall=LAST
    let tmp = sqrt(fa * fb)
    set fpk = "$&tmp"
    destroy
    if $fpk = 0
      echo "search: no peak found at range $range, code $code"
      quit 1
    end
    let const.search_peaks[64 * $range + $code] = $fpk
  end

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
      set moved = 0
    else
      set hi = $code
      set fhi = $fpk
      set moved = 1
    end
    if $moved = $side
      let tmp = $repeats + 1
      set repeats = "$&tmp"
    else
      set side = $moved
      set repeats = 1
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

foreach bit 0 1 2 3 4 5
  let tmp = floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1))
  alter vb$bit dc = $&tmp
end
.endc
