comparator input noise at its threshold, for the model

* .noise needs the sparse solver, not the KLU that the configuration sets.
.option sparse

* The model bench prepends the kit header and the netlist.
* inp sits 20 mV above inn, so the later stages rest at a defined rail while
* the first stage, whose noise the ramp meets, stays linear (gain near 4).
Vsupply supply 0 2.72
Vinp inp 0 dc 1.065 ac 1
Vinn inn 0 1.045
Itail supply tail 100u
Ibias pbias 0 20u
XBIAS supply pbias snaptherm_osc_bias
XCMP inp inn tail pbias out supply 0 snaptherm_osc_comparator
Cload out 0 10f

.control
* Output noise of the first stage over its whole band, over its gain at low
* frequency, is its input noise as the ramp meets it.
foreach t -40 27 125
  option temp=$t
  noise v(xcmp.b1, xcmp.a1) vinp dec 10 1k 10g
  let out_uv = onoise_total * 1e6
  set out_noise = "$&out_uv"
  setplot previous
  let gain = onoise_spectrum[0] / inoise_spectrum[0]
  let noise_uv = $out_noise / gain
  echo "noise_point $t $&noise_uv $&gain"
end
.endc
.end
