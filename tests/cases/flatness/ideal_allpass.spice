* ideal all-pass from controlled sources, gain over the window at 50 MHz
* ------------------------------------------------------------------------------
* ideal_allpass.spice - all-pass of the flatness budget in ideal elements
* ------------------------------------------------------------------------------

* Cases: theta = 4 deg, phi = -2 deg, eps = 0.01, Cx = 30 fF, x = 0.2 to 5.
* The rotation by theta holds at 50 MHz only, and the impedance angle is
* set per point by the parallel capacitor, so every x runs its own AC.
.param theta = 4
.param phi   = -2
.param eps   = 0.01
.param gain  = {2 * (1 + eps)}
.param radian = {3.141592653589793 / 180}
.param omega  = {2 * 3.141592653589793 * 50meg}

* input and its copy turned by -90 deg at 50 MHz
VIN  IN   0  dc 0 ac 1
GQ   0    Q  IN 0 1m
CQ   Q    0  {1m / omega}
RQ   Q    0  1e12

* doubler with lag theta
EDOUBLE V2 0 VALUE = {gain * cos(theta * radian) * v(IN) + gain * sin(theta * radian) * v(Q)}

* capacitor, node-X load and the impedance R e^(j phi)
C1   V2   X  1p
CX   X    0  30f
RZ   X    0  1k
CZ   X    0  1f

* output: input less X
EOUT OUT  0  IN X 1

.control
set num_threads=1
let points  = 201
let x_lo    = 0.2
let x_hi    = 5
let omega   = 2 * pi * 50e6
let angle   = -2 * pi / 180
let index   = 0
while index < points
  let x_point = x_lo * exp(ln(x_hi / x_lo) * index / (points - 1))
  let r = x_point / (omega * 1e-12)
  let r_parallel = r / cos(angle)
  let c_parallel = -sin(angle) / (omega * r)
  alter rz = $&r_parallel
  alter cz = $&c_parallel
  ac lin 1 50meg 50meg
  let gain_db = db(v(out))
  echo point_$&index = $&x_point $&gain_db
  destroy all
  let index = index + 1
end
.endc

.end
