* pulser, transducer and coupling capacitor up to the in pad

.param kappa=0.15 chv=3.45p

* pulser, one 40 MHz cycle of 100 V peak to peak from 10 ohm
bpulser pulse 0 v = pol*((time > tpulse) && (time < tpulse + 25n) ? 50*sin(2*pi*40e6*(time - tpulse)) : 0)
rpulser pulse pd 10
dpair1 pd xd fdll914b
dpair2 xd pd fdll914b

* transducer, echo EMF behind 2.2 pF with 30 kohm across
ctx xd emf 2.2p
rtx xd 0 30k

* coupling capacitor, off die, with its parasitic on the pad side
chv xd in {chv}
chvpar in 0 {kappa*chv}
