# guilloche

guilloche is a 12-phase ring PLL for the general clock of a system on chip, on the ASAP7 low-threshold FinFET models at 0.70 V. It multiplies a 250 MHz reference by N = 8 to 13 to 2.0 to 3.25 GHz and gives twelve phases 30 degrees apart, from which ANDed phases make duty cycles and delays in steps of 1/3, 1/4, 1/6 and 1/12 of a period.

The oscillator is one capacitively coupled ring: four rings of three current-starved inverters joined by twelve coupling capacitors. Preset devices start it in its 12-phase mode, four flops clocked by ring A read a mode word, and after three failed mode checks the ring falls back to ring A alone with three phases. A 3-bit code of starver fingers sets the band, and the ring supply, set by an LDO to twice the loop filter voltage, tunes it finely.

## 1. Block diagram

```
            +---------+   up/dn   +------+  vctrl  +------------+  vreg  +-----------------+  ph00..ph11
  ref ----->|   PFD   |---------->|  CP  |----+--->|  LDO, x2   |------->|  coupled ring   |---> buffers --->
            | NAND    |           | 3-bit|    |    |  5T OTA +  |        |  4 x 3 starved  |       |
   fb  +--->| 3-state |           | code |  +-+-+  |  PMOS pass |        |  inverters,     |       | ph00
       |    +---------+           +------+  |LPF|  +-----^------+        |  12 coupling C  |       v
       |         |  lock window    C1 trim->+---+        | vsel           +--^--------^--+     divider
       |         v                                  vset ladder              | band   | mode    3 x TSPC 2/3
       |     win, ref ------------------> control logic               <----+--------+         + div4
       +-------------------------------------------- fb, cnt_clk <-------------------------------+
```

RESULTS_PLACEHOLDER
