column_frames: delta-reset output and flag of the first three frames after power-up
*----------------------------------------------------------------------
* column_frames.spice  First three frames after power-up
*----------------------------------------------------------------------
.param iph   = 10p
.param itest = 1u
.param test1 = 0
.param test2 = 0
.param ibota = 4u
.include column_rig.spice

* Frame 1 runs in the mode of test1 from power-up, and frames 2 and 3 in
* that of test2. With both 0 the frames follow power-up, with test1 = 1
* frame 2 is the first pixel frame after a test frame, and with test2 = 1
* frame 2 is the first test frame after a pixel frame. A test frame reads
* ITEST of 10 uA in frame 1 and itest after it, and an odd one (1 or 3)
* checks memory S, so it reads near zero. Each frame's readout ends
* 28.1 us after its start.
.tran 20n {t0 + 2 * frame + 28.2u}

.include column_frames_measures.spice
.end
