
# CACE Summary for r2r_dac8

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| DNL                  | ngspice              | dnl_max_lsb          |               ​ |          ​ |            ​ |          ​ |      0.5 LSB |  0.006 LSB |   Pass ✅    |
| INL                  | ngspice              | inl_max_lsb          |               ​ |          ​ |            ​ |          ​ |      0.5 LSB |  0.012 LSB |   Pass ✅    |
| Monotonic yield      | ngspice              | monotonic_yield      |      0.95 yield | 1.000 yield |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Settling time        | ngspice              | t_settle             |               ​ |          ​ |            ​ |          ​ |       2.0 us |   0.901 us |   Pass ✅    |
| VREFH current        | ngspice              | iref_max             |               ​ |          ​ |            ​ |          ​ |     100.0 uA |  76.203 uA |   Pass ✅    |
| Gain error           | ngspice              | gain_error_lsb       |               ​ |          ​ |            ​ |          ​ |      0.5 LSB |  0.007 LSB |   Pass ✅    |
| Glitch energy        | ngspice              | energy_nvs           |               ​ |          ​ |            ​ |          ​ |          any | 10.027 nV*s |   Pass ✅    |
| Multiplier gain error | ngspice              | gain_error_lsb       |               ​ |          ​ |            ​ |          ​ |      0.5 LSB |  0.075 LSB |   Pass ✅    |
| INL, best straight line | ngspice              | inl_bsl_lsb          |               ​ |          ​ |            ​ |          ​ |          any |  0.006 LSB |   Pass ✅    |
| DNL and INL at tt, 27 C, 3.3 V | ngspice              | dnl_max_lsb          |               ​ |          ​ |            ​ |          ​ |          any |  0.002 LSB |   Pass ✅    |
| DNL and INL at tt, 27 C, 3.3 V | ngspice              | inl_max_lsb          |               ​ |          ​ |            ​ |          ​ |          any |  0.004 LSB |   Pass ✅    |
| Settling at tt, 27 C, 3.3 V | ngspice              | t_settle             |               ​ |          ​ |            ​ |          ​ |          any |   0.736 us |   Pass ✅    |

