* Two-tone transient

.include pa_fixture.spice

* Two tones
* 915.0 and 915.2 MHz, so that both tones and both third-order products (914.8
* and 915.4 MHz) are whole multiples of 200 kHz, and a 5 us window holds whole
* cycles of each. tone_dbm is the available power of each tone. The tones rise
* over 5 ns, because a sudden step stalls the time step.
.param tone_dbm=-22
.param rf_on={1 - trimming}
.param tone_level={tone_dbm}
.param tone_amplitude={rf_on*sqrt(0.4*pwr(10, tone_level/10))}
Bsource rf_source 0 V = {tone_amplitude}*min(1, time/5n)*(sin(5.749114556e9*time) + sin(5.750371193e9*time))
Rsource rf_source rfin 50
Rload rfout 0 50

.save v(rf_source) v(rfin) v(rfout) i(vvdd) i(vvddpa)

* Gear integration, as in the rf sweep
.options klu method=gear

.control
set num_threads=1
.include trim_search.spice

* Two windows of one 5 us period
* The slowest bias node, the cascode gate string, settles with 90 ns, so the
* window starts 1 us after the tones, and the same figures are read from a
* window 0.5 us earlier.
tran 27p 6u 0 27p

* Fourier coefficients at both tones and both products
echo "# window_start_us frequency_mhz out_re out_im vin_re vin_im iin_re iin_im" > two_tone.txt
let input_current = (v(rf_source) - v(rfin))/50
foreach start 0.5 1.0
  foreach frequency 914.8 915.0 915.2 915.4
    let omega = 2*pi*$frequency*1e6
    let window_start = $start*1e-6
    let window_end = window_start + 5e-6
    let out_c = v(rfout)*cos(omega*time)
    let out_s = v(rfout)*sin(omega*time)
    let vin_c = v(rfin)*cos(omega*time)
    let vin_s = v(rfin)*sin(omega*time)
    let iin_c = input_current*cos(omega*time)
    let iin_s = input_current*sin(omega*time)
    meas tran out_c_integral integ out_c from=$&window_start to=$&window_end
    meas tran out_s_integral integ out_s from=$&window_start to=$&window_end
    meas tran vin_c_integral integ vin_c from=$&window_start to=$&window_end
    meas tran vin_s_integral integ vin_s from=$&window_start to=$&window_end
    meas tran iin_c_integral integ iin_c from=$&window_start to=$&window_end
    meas tran iin_s_integral integ iin_s from=$&window_start to=$&window_end
    let scale = 2/5e-6
    let out_re = scale*out_c_integral
    let out_im = scale*out_s_integral
    let vin_re = scale*vin_c_integral
    let vin_im = scale*vin_s_integral
    let iin_re = scale*iin_c_integral
    let iin_im = scale*iin_s_integral
    echo "$start $frequency $&out_re $&out_im $&vin_re $&vin_im $&iin_re $&iin_im" >> two_tone.txt
  end
end

* CPU time of the whole run, for the record
rusage time
.endc

.end
