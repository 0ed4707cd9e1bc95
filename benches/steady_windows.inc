* Steady windows of a chain run as steady_NAME.txt; the deck sets nets, stages, inner, ends and windows
.control
set run = $curplot
let window = 0
foreach stop $ends
  setplot $run
  let window = window + 1

  * last 9 cycles, from one point before the first so that its cycle can be interpolated
  let lo = length(time) - floor(length(time)*mean(time ge $stop - 9u) + 0.5) - 1
  let hi = length(time) - floor(length(time)*mean(time gt $stop) + 0.5) - 1
  let cut_time = time[lo,hi]
  foreach net $nets
    let cut_$net = v($net)[lo,hi]
  end
  foreach stage $stages
    foreach node $inner
      let cut_{$stage}_$node = v({$stage}.$node)[lo,hi]
    end
  end

  * wrdata writes one scale for all vectors, so the cut goes to a plot of its own
  set name = $windows[$&window]
  setplot new
  let time = {$run}.cut_time
  settype time time
  setscale time
  set written = ( )
  foreach net $nets
    let $net = {$run}.cut_$net
    set written = ( $written $net )
  end
  foreach stage $stages
    foreach node $inner
      let {$stage}.$node = {$run}.cut_{$stage}_$node
      set written = ( $written {$stage}.$node )
    end
  end
  wrdata steady_{$name}.txt $written
end
.endc
