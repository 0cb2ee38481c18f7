* Whole-circuit bench fixture

.include fixture_quiet.spice

* Seeded tank noise
* The noise bench's .noise puts 1.0 to 1.5e-11 A/rtHz at a tank node near
* the carrier over the three corners. A 25 ps sample step spreads sigma^2
* over 20 GHz, so 1.8 uA gives 1.3e-11 A/rtHz. A shorter step adds time
* points to every run. The currents go in by the flattened node names,
* because the macro has no port on its tank.
.param noise_step = 25p
.param noise_sigma = 1.8u
inoise_a1 0 x1.a1 dc 0 trrandom(2 {noise_step} 0 {noise_sigma} 0)
inoise_a2 0 x1.a2 dc 0 trrandom(2 {noise_step} 0 {noise_sigma} 0)
inoise_b1 0 x1.b1 dc 0 trrandom(2 {noise_step} 0 {noise_sigma} 0)
inoise_b2 0 x1.b2 dc 0 trrandom(2 {noise_step} 0 {noise_sigma} 0)

* Seeded divider noise
* cml_div2 is symmetric, so without mismatch it would rest in its balanced
* state. A differential current on each master latch starts it, as the tank
* noise starts the tank. 0.5 uA over 20 GHz is the thermal noise of one
* 1.2 kohm load.
.param divider_sigma = 0.5u
inoise_divider x1.xprescaler.xdivider.mn x1.xprescaler.xdivider.mp dc 0 trrandom(2 {noise_step} 0 {divider_sigma} 0)
inoise_load xload.mn xload.mp dc 0 trrandom(2 {noise_step} 0 {divider_sigma} 0)
