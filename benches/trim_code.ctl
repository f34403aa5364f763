* trim code sources
* ------------------------------------------------------------------------------
* trim_code.ctl: set the five code sources to trim_set_code
* ------------------------------------------------------------------------------
* Each bit that is set drives its source at trim_set_level.
.control
remcirc
setplot const
let trim_bit = floor(trim_set_code / 16)
alter vcode4 dc = trim_bit * trim_set_level
let trim_bit = floor(trim_set_code / 8) - 2 * floor(trim_set_code / 16)
alter vcode3 dc = trim_bit * trim_set_level
let trim_bit = floor(trim_set_code / 4) - 2 * floor(trim_set_code / 8)
alter vcode2 dc = trim_bit * trim_set_level
let trim_bit = floor(trim_set_code / 2) - 2 * floor(trim_set_code / 4)
alter vcode1 dc = trim_bit * trim_set_level
let trim_bit = trim_set_code - 2 * floor(trim_set_code / 2)
alter vcode0 dc = trim_bit * trim_set_level
.endc
