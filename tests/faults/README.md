# Planted faults

Each planted fault is a patch here, applied by `signoff run` to a copy of the project, and named by a [[fault]] entry in both signoff configurations. The first lines of every patch say that it is a deliberate test bug.

| patch | build | caught by |
|---|---|---|
| area_scaling.patch | none, the gate refits from the cached pair data | the held-out gate, on the refit's error |
| mismatch_switch.patch | one pair deck of nfet_01v8 0.42/0.15 under the tt section | the held-out gate, on that size's zero sigma |
| linear_sum.patch | none, the gate recomputes the route from the cached sensitivity decks | the validation gate, on the route's entries |
| rise_fall_swap.patch | none, as above | the validation gate, on the route's entries |
