* ----------------------------------------------------------------------------
* ddcc_char.sp  DDCC gains, output resistance and input network
* ----------------------------------------------------------------------------
* Included after the corner header and the cells. The DDCC sits in the block
* fixture of the ddcc_gain row, every input at vcm, x loaded by the TA that
* reads it and 0.5 pF.
.param vydc = {vdd/2}
.include ../benches/ddcc_fixture.sp

* current probe into x
ixprobe 0 x dc 0 ac 0

.control
set num_threads=1
echo "measured operating point"
op
let x_offset = v(x) - v(vcm)
echo "x_offset = $&x_offset"

* ---------------------------------------------------------------- gains
* 1 kHz for tracking, 10 kHz for the input admittance, 100 kHz for the
* follower's phase
foreach input yp1 yp2 yn1 yn2
  alter @vsig_{$input}[acmag] = 1
  ac dec 1 1k 100k
  let ratio = real(v(x)[0] / v({$input})[0])
  let lag = -180 / pi * cph(v(x)[2] / v({$input})[2] / ratio)
  echo "gain_{$input} = $&ratio"
  echo "lag100k_{$input} = $&lag"
  if $input eq yp1
    let well = real(v(xdut.wella)[0] / v(yp1)[0])
    let drive = v(yp1)[1]
    let admittance = ((v(yp1t)[1] - drive) / 10e3) / (drive - v(xdut.wella)[1])
    let c_b = imag(admittance) / (2 * pi * 10e3)
    echo "well_yp1 = $&well"
    echo "c_b = $&c_b"
  end
  alter @vsig_{$input}[acmag] = 0
end

* ---------------------------------------------------------------- output resistance
alter @ixprobe[acmag] = 1
ac dec 1 1k 1k
let r_x = real(v(x))
echo "r_x = $&r_x"
.endc
.end
