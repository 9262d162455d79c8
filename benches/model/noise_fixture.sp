* gelid-quad drain noise of the line's and duty adjust's devices at their bias points
* noise_fixture_setup.inc holds the corner and a copy of each device with its gate, source
* and bulk held at the voltages they have while its node crosses mid-rail, and its drain
* held there through an inductor, which leaves it free at the noise frequencies; the
* probe current refers the drain's noise to a current. The file is written for each run.
.include noise_fixture_setup.inc

.csparam fixtures={fixtures}

.control
let k = 1
while k <= fixtures
  noise v(drain$&k) iprobe$&k dec 5 1e5 1e9
  setplot previous
  let spectrum = inoise_spectrum
  let f = frequency
  let n = 0
  while n < length(f)
    let hz = real(f[n])
    let value = spectrum[n]
    echo "density fixture$&k $&hz $&value" >> noise_fixture.txt
    let n = n + 1
  end
  let k = k + 1
end
.endc
.end
