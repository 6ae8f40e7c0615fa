Hand-made balance report for the datasheet writer's tests, in the form that checks/balance_report.tcl writes.

# Fevrin balance, switch skew and arbiter bias

## 1. Balance at tt_025C_3v30

The cells are listed below with the rise and fall delay of their worst arc.

| Cell      | Worst arc | Rise (ps) | Fall (ps) | Imbalance | Limit | Verdict |
| --------- | --------- | --------: | --------: | --------: | ----: | ------- |
| fev_inv_1 | a_y       |     150.0 |     125.0 |       1.2 |   1.2 | met     |

## 2. Balance at ss_100C_3v00

The cells are listed below with the rise and fall delay of their worst arc.

| Cell      | Worst arc | Rise (ps) | Fall (ps) | Imbalance | Limit | Verdict |
| --------- | --------- | --------: | --------: | --------: | ----: | ------- |
| fev_inv_1 | a_y       |     210.0 |     200.0 |      1.05 |   1.2 | met     |

## 3. Specification figures

Every row of the specification that this run judges is listed below.

| Row               | Figure                      | Limit     | Unit          | Definition                                            |
| ----------------- | --------------------------- | --------- | ------------- | ----------------------------------------------------- |
| balance_fev_inv_1 | balance.fev_inv_1_imbalance | max 1.2   | slower/faster | worst arc, slower output edge over faster, fanout 4   |
| tap_rail_current  | tap.rail_current_na         | max 0.001 | nA            | current from VPWR to VGND through \|the tap\|         |

The values that each testbench printed are listed below by cell and corner.

| Cell      | Row               | Corner       | Value | Verdict |
| --------- | ----------------- | ------------ | ----: | ------- |
| fev_inv_1 | balance_fev_inv_1 | tt_025C_3v30 |   1.2 | met     |
| fev_inv_1 | balance_fev_inv_1 | ss_100C_3v00 |  1.05 | met     |
| fev_tap_1 | tap_rail_current  | tt_025C_3v30 |     0 | met     |
| fev_tap_1 | tap_rail_current  | ss_100C_3v00 | 2e-05 | met     |

## 4. Misses

No measured row misses its limit.
