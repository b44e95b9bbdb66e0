column_frames_signals: known waveforms for the three-frame measures
*----------------------------------------------------------------------
* column_frames_signals.spice  Known answers for the frame measures
*----------------------------------------------------------------------
.param t0    = 0.501u
.param frame = 25.3u
.param vdig  = 1.2
.param dro1  = -0.4u
.param dro2  = 0.3u
.param dro3  = 2u

* delta-reset output, a different current in each output window and a
* large one everywhere else
.param far = 9u
IDRO 0 dro pwl(0 {far}
+ {t0 + 27.1u} {far} {t0 + 27.11u} {dro1} {t0 + 27.62u} {dro1} {t0 + 27.63u} {far}
+ {t0 + frame + 27.1u} {far} {t0 + frame + 27.11u} {dro2} {t0 + frame + 27.62u} {dro2} {t0 + frame + 27.63u} {far}
+ {t0 + 2 * frame + 27.1u} {far} {t0 + 2 * frame + 27.11u} {dro3} {t0 + 2 * frame + 27.62u} {dro3} {t0 + 2 * frame + 27.63u} {far})
VDRO dro ina 0
RINA ina 0 1k

* mode flag: log after frame 1, linear after frame 2, log after frame 3
VMODE mode_a 0 pwl(0 0
+ {t0 + 26.8u} 0 {t0 + 26.81u} {vdig}
+ {t0 + frame + 26.8u} {vdig} {t0 + frame + 26.81u} 0
+ {t0 + 2 * frame + 26.8u} 0 {t0 + 2 * frame + 26.81u} {vdig})

* photodiode and VRST line, stepping just after each frame start
VPD  pd   0 pwl(0 1.45 {t0 + 10n} 1.45 {t0 + 20n} 1.9
+ {t0 + frame + 10n} 1.9 {t0 + frame + 20n} 1.52 {t0 + 2 * frame + 10n} 1.52 {t0 + 2 * frame + 20n} 1.9)
VRST vrst 0 pwl(0 1.40 {t0 + 10n} 1.40 {t0 + 20n} 1.8
+ {t0 + frame + 10n} 1.8 {t0 + frame + 20n} 1.50 {t0 + 2 * frame + 10n} 1.50 {t0 + 2 * frame + 20n} 1.8)

.tran 20n {t0 + 2 * frame + 28.2u}
.include ../../benches/column_frames_measures.spice
.end
