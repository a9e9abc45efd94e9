Made by python3 -m motlane.side_by_side: every figure of the sign-off run of signoff/hbt_core.toml that .ci/run made on a clean clone of commit 89457b3 (after), against signoff run signoff/hbt_core.toml of commit 87cf0be on this machine (before), with the tolerances of the design notes (Tolerances for changes made for speed).

| Bench | Where | Figure | Before | After | Difference | Tolerance | Verdict |
|---|---|---|---|---|---|---|---|
| ccb | fast_cold | ccb_ff | 181.059 | 181.059 | 0 | same | within |
| ccb | fast_cold | ic_ma | 20 | 20 | 0 | 0.02 | within |
| ccb | slow_hot | ccb_ff | 184.602 | 184.602 | 0 | same | within |
| ccb | slow_hot | ic_ma | 20 | 20 | 0 | 0.02 | within |
| ccb | tt | ccb_ff | 184.388 | 184.388 | 0 | same | within |
| ccb | tt | ic_ma | 20 | 20 | 0 | 0.02 | within |
| wiring | fast_cold | base_ground_ff | 301.35 | 301.35 | 0 | same | within |
| wiring | fast_cold | col_ground_ff | 592 | 592 | 0 | same | within |
| wiring | slow_hot | base_ground_ff | 301.35 | 301.35 | 0 | same | within |
| wiring | slow_hot | col_ground_ff | 592 | 592 | 0 | same | within |
| wiring | tt | base_ground_ff | 301.35 | 301.35 | 0 | same | within |
| wiring | tt | col_ground_ff | 592 | 592 | 0 | same | within |
