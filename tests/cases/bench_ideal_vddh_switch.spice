* ============================================================================
* bench_ideal_vddh_switch.spice: ideal VDDH switch of known energy
* ============================================================================
* A test input for the bench's VDDH energy per cycle (tests/bench.test, ereal-*).
* It takes the place of uxel_lsup_x1 (same ports), so the bench's own deck,
* measures and parsing run on a circuit whose answer is known.
* IN above 0.80 V: SUP joins OUT to VDDH through 2 kOhm. IN below 0.40 V: SDN joins
* OUT to VSS through 2 kOhm. Between them both are open (1 TOhm), so no current
* flows from VDDH to VSS through the cell. No MOS device.
* OUT carries CINT 20 fF here and the bench's 10 fF load: each cycle VDDH charges
* 30 fF once from 0 V to VDDH (time constant 60 ps, half period 5 ns) and draws
* C x VDDH^2 = 30 fF x (3.30 V)^2 = 326.7 fJ at typical; the fall draws nothing
* from VDDH.
.subckt uxel_lsup_x1 IN OUT VDD VDDH VSS
SUP VDDH OUT IN VSS uxel_ideal_sw
EINV INB VSS VDD IN 1
SDN OUT VSS INB VSS uxel_ideal_sw
CINT OUT VSS 20f
.ends uxel_lsup_x1
.model uxel_ideal_sw sw vt=0.8 vh=0 ron=2k roff=1e12
