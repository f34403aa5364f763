* one window of the trim transient
* ------------------------------------------------------------------------------
* trim_window.ctl: run on until the window holds one whole period
* ------------------------------------------------------------------------------
* The window opens at trim_open and is checked every trim_poll up to trim_span.
* trim_reached is 0 when the transient stopped short, and trim_edges below 2
* when the window closed without a whole period.
.control
remcirc
setplot const
let trim_edges = 0
let trim_until = trim_open
while trim_edges lt 2
  let trim_until = trim_until + trim_poll
  if trim_until gt trim_open + trim_span
    break
  end
  source $trim_scripts/trim_segment.ctl
  if trim_reached eq 0
    break
  end
  source $trim_scripts/trim_period.ctl
end
.endc
