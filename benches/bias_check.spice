* Bias cell taps of the stage and buffer benches
* The bench places the cell as Xbias and senses its taps with Vtap1 to Vtap4, each source's
* current positive as it flows into the cell.

* Start every operating point from the running loop, because a constant-gm cell also rests in a
* state with no current. A transient's own operating point starts from the same values.
.nodeset v(xbias.pd)={vdd/2} v(xbias.ref)=0.35 v(xbias.vc)=0.55

.control
* tap currents at the operating point
op
let tap1_ua = 1e6*i(Vtap1)
let tap2_ua = 1e6*i(Vtap2)
let tap3_ua = 1e6*i(Vtap3)
let tap4_ua = 1e6*i(Vtap4)
let tap_ua = (tap1_ua + tap2_ua + tap3_ua + tap4_ua)/4

* Stop before any figure unless every tap lies within a factor of two of the 25 uA design
* value, as the startup bench judges a running loop.
let running = (tap1_ua ge 12.5)*(tap1_ua le 50)*(tap2_ua ge 12.5)*(tap2_ua le 50)
let running = running*(tap3_ua ge 12.5)*(tap3_ua le 50)*(tap4_ua ge 12.5)*(tap4_ua le 50)
if running ne 1
    echo "error: bias taps not running: $&tap1_ua, $&tap2_ua, $&tap3_ua, $&tap4_ua uA"
    quit 1
end
echo "tap_ua = $&tap_ua"

* Return to the constant plot, because the deck's own vectors are made before its first analysis.
setplot const
.endc
