* decoder timing
* A short first run measures how late the bridges and buffers put DIN after the CLK pin, and the
* copy of the clock is advanced by that much. The main run checks it again and prints align_err_ps.
vtdec tdecv 0 {tdec}
rtdec tdecv 0 1meg
