=======================================
kagtune design review findings
=======================================

1. Findings
===========

The table below lists each finding of the plan's review, its failing case, its
severity, the fix, and the test or run that covers it. Where nothing covers a
finding yet, the row names the later step and the item in ``signoff/pending``.

+-----+------------------------------------------+----------+---------------------------------------------+---------------------------------------------+
| ID  | Failing case                             | Severity | Fix                                         | Test or run                                 |
+=====+==========================================+==========+=============================================+=============================================+
| R1  | 255 spec runs and faults exceed 60 min   | high     | every VC point in one deck; own rows at tt  | stage times printed by ``.ci/run``;         |
|     | of CI on 2 cores                         |          | and two extremes; measured budget           | ``doc/budget.md`` not written (pending)     |
+-----+------------------------------------------+----------+---------------------------------------------+---------------------------------------------+
| R2  | DDCC2 lag and Cx give 1.09 dB gain_dev   | high     | flatness budget in the tool                 | kag_ddcc step; not built (pending)          |
+-----+------------------------------------------+----------+---------------------------------------------+---------------------------------------------+
| R3  | phase wraps at -180 degrees              | high     | lag in (-360, 0], unwrapped                 | measurement tests; not built (pending)      |
+-----+------------------------------------------+----------+---------------------------------------------+---------------------------------------------+
| R4  | telescopic EOTA has no headroom at both  | high     | X0, Y0 and the V-to-I as sizing outputs     | margin report at both crossings; not        |
|     | crossings                                |          |                                             | written (``project:eota_headroom``)         |
+-----+------------------------------------------+----------+---------------------------------------------+---------------------------------------------+
| R5  | wake passes a dead bias                  | high     | enabled run in the same deck; dead output   | kag_bias step; not built (pending)          |
|     |                                          |          | fails                                       |                                             |
+-----+------------------------------------------+----------+---------------------------------------------+---------------------------------------------+
| R6  | planted faults are not the six named     | high     | six ``[[fault]]`` entries with their parts  | faults check; none planted yet (pending)    |
+-----+------------------------------------------+----------+---------------------------------------------+---------------------------------------------+
| R7  | VREF treated as an ideal AC ground       | high     | the EOTA returns Rconv's current to the     | eota_ac bench; not written (pending)        |
|     |                                          |          | supplies through a divider, and its own     |                                             |
|     |                                          |          | reference XR drives gates only              |                                             |
+-----+------------------------------------------+----------+---------------------------------------------+---------------------------------------------+
| R8  | current budget ignores temperature       | medium   | current at ff, 125 C, 1.68 V, VC_hi         | corner tables step (pending)                |
+-----+------------------------------------------+----------+---------------------------------------------+---------------------------------------------+
| R9  | wake budgeted at tt; MIM floats in       | medium   | plates clamped; wake predicted at ss, -40 C | kag_bias step (pending)                     |
|     | power-down                               |          |                                             |                                             |
+-----+------------------------------------------+----------+---------------------------------------------+---------------------------------------------+
| R10 | lvt and native leakage in power-down     | medium   | a series switch in every branch             | every branch of kag_ota and kag_eota has an |
|     |                                          |          |                                             | nfet_01v8_lvt switch; spec:ipd (pending)    |
+-----+------------------------------------------+----------+---------------------------------------------+---------------------------------------------+
