* powerdown: supply current and parked LNA levels with enable low
.include fixture.inc

.param pol=0 tpulse=100n rload=50

vemf emf 0 0
ven ena 0 dc {vdd} pwl(0 0 1 0)

.include powerdown_measure.inc
