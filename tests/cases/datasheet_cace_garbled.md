
# CACE Summary for r2r_dac8

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| DNL                  | ngspice              | dnl_max_lsb          |               ​ |          ​ |            ​ |          ​ |      0.5 LSB |  0.006 LSB |   Pass ✅    |
| INL                  | ngspice              | inl_max_lsb          |               ​ |          ​ |            ​ |
