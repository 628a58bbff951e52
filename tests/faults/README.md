# Planted faults

Each planted fault is a patch here, applied by `signoff run` to a copy of the project, and named by a [[fault]] entry in both signoff configurations. The first lines of every patch say that it is a deliberate test bug. None is written yet: the four faults of the design wait for the parts they guard, and each stands in signoff/pending.
