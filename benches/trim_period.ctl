* one period of the trim probe
* ------------------------------------------------------------------------------
* trim_period.ctl: first two rising edges of the probe after trim_open
* ------------------------------------------------------------------------------
* Sets trim_edges, the number of rising edges through trim_half since
* trim_open, and once there are two, trim_first and trim_second. The edges are
* counted on the samples first, because a meas that finds no edge is an error.
.control
remcirc
setplot $trim_plot

* edges on the samples
let trim_count = length(time)
let trim_high = $trim_probe gt const.trim_half
let trim_late = time gt const.trim_open
let trim_rising = trim_high[1,trim_count - 1] gt trim_high[0,trim_count - 2]
let trim_rising = trim_rising * trim_late[1,trim_count - 1]
let trim_edges = mean(trim_rising) * (trim_count - 1)
setplot const
let trim_edges = {$trim_plot}.trim_edges

* edge times
if trim_edges ge 2
  setplot $trim_plot
  meas tran trim_first when $trim_probe=$&const.trim_half rise=1 from=$&const.trim_open
  meas tran trim_second when $trim_probe=$&const.trim_half rise=2 from=$&const.trim_open
  setplot const
  let trim_first = {$trim_plot}.trim_first
  let trim_second = {$trim_plot}.trim_second
end
.endc
