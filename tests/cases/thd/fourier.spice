* THD of one waveform by the tool and by ngspice's fourier command
* ------------------------------------------------------------------------------
* fourier.spice - mild nonlinearity at 50 MHz for the THD comparison
* ------------------------------------------------------------------------------

* 125 mV peak about 0.9 V through a tanh and square-law source, then one pole
VIN   IN   0    sin(0.9 0.125 50meg)
BNL   MID  0    V = 0.9 + 0.2 * tanh((v(IN) - 0.9) / 0.2) + 0.3 * (v(IN) - 0.9) * (v(IN) - 0.9)
R1    MID  OUT  1k
C1    OUT  0    0.5p

.control
* nfreqs = 10 is DC and harmonics 1 to 9, so fourier's THD counts 2 to 9
set nfreqs = 10

* 12 periods settle, the last 8 are kept at 64 points a period
tran 312.5p 400n 240n 20p
fourier 50e6 v(OUT)
linearize v(OUT)
wrdata thd_fourier.txt v(OUT)
.endc
.end
