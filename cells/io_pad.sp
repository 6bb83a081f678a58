.subckt io_pad pad vdd vss

* ESD CLAMPS
* The line idles at 0 V and swings to -0.12 V, so the vss diode sits at zero or
* slight forward bias. At -0.12 V the pad leaks about 3 pA at 27 C and 0.12 nA
* at 105 C, against milliamps of signal current.
Xesdvdd vdd pad vss diodevdd_2kv    $ 2 kV HBM, 22 fF at 1.2 V reverse
Xesdvss vdd pad vss diodevss_2kv    $ 2 kV HBM, 33 fF at 0 V

* PAD METAL
Cpad pad vss 95f                    $ brings the pad to 150 fF with both diodes

.ends io_pad
