Trimmed offset from the offset model
=====================================

The trimmed offset is drawn over many samples from the spreads that the trim bench measured,
using the offset model and the same code search as the trim bench. The trim bench's samples come
from the run folder build/signoff/thumbtrim (the signoff run of commit 6e8227a), and the record was written by::

    python3 -m model.trimmed --run build/signoff/thumbtrim --samples 1000 --out doc/offset_model.rst --about "the signoff run of commit 6e8227a"

Each corner's untrimmed offset at the trim condition, drift to the corner, change of the DAC
step and running scale are drawn jointly normal with the covariance of that corner's samples,
and each held bit weight is the DAC's common scale times its mean plus its own mismatch, drawn
independently. The drift is the bench's final run less the
model's DAC part, so it also holds the model's own error at the trim condition.
The spreads rest on the few samples that the trim bench ran at each corner, so a sigma is
known to about a quarter of its value.

Against the trim bench
----------------------

The worst measured sample is set against the worst of as many drawn samples, over the
drawn sets. The last column is the largest difference between the bench's trimmed offset and
the same sample's parameters put through the composition.

================= ======= =================== ======================== =========================== ====================
corner            samples worst measured (uV) worst drawn, median (uV) worst drawn, 10 to 90% (uV) composition gap (uV)
================= ======= =================== ======================== =========================== ====================
typical           8       25                  25                       21 to 29                    0.0
slow_cold         8       57                  51                       36 to 73                    2.5
slow_cold_high_cm 8       35                  57                       36 to 73                    2.4
fast_hot          8       38                  33                       25 to 44                    2.6
================= ======= =================== ======================== =========================== ====================


Drawn samples
-------------

Drawn with seed 1. A sample over 150 uV, or trimmed to code 0 or 63, fails.

================= ===== ========== ==================== ========== =========== ======================== ==============
corner            drawn sigma (uV) 99th percentile (uV) worst (uV) over 150 uV of them inside the range at an end code
================= ===== ========== ==================== ========== =========== ======================== ==============
typical           1000  16         30                   33         0           0                        0
slow_cold         1000  29         75                   95         0           0                        0
slow_cold_high_cm 1000  31         75                   114        0           0                        0
fast_hot          1000  20         46                   58         0           0                        0
================= ===== ========== ==================== ========== =========== ======================== ==============


A wider DAC
-----------

The same draws with every bit weight scaled, as a guide to the DAC's sizing and not a run of
any circuit. A wider range leaves fewer samples at an end code but a coarser step, whose
half is added to the drift.

================= =================== ============================ ============== ====================
corner            DAC range scaled by over 150 uV inside the range at an end code 99th percentile (uV)
================= =================== ============================ ============== ====================
typical           1.25                0                            0              37
typical           1.5                 0                            0              44
slow_cold         1.25                0                            0              80
slow_cold         1.5                 0                            0              82
slow_cold_high_cm 1.25                0                            0              80
slow_cold_high_cm 1.5                 0                            0              84
fast_hot          1.25                0                            0              50
fast_hot          1.5                 0                            0              55
================= =================== ============================ ============== ====================
