Model bench without regulation's circuit
========================================

Seen: the CI run of commit ae2f7a8 (2026-12-26) ended in SIGNOFF FAIL. The rows ``tone_reduction``
and ``model_ripple`` gave no value: the bench ``model`` exited with 1, since its transistor run
stopped at "Could not find include file benches/regulation_circuit.spice". Every other row read as
in the CI run of 4ad5578.

Cause: commit b23b198 moved regulation's circuit around the macro into
``benches/regulation_circuit.spice``, which ``regulation.sp`` and ``supply_table.sp`` include, so
that the supply table runs regulation's stimulus. The model bench builds its transistor run from
``regulation.sp`` in a run folder of its own and rewrote only the two includes it knew by name, the
top and ``tb_parts.spice``; the new include stayed relative to a folder where it does not exist.
``signoff sim ... regulation`` and ``make supply-table`` had both been run on that commit, and the
model bench had not.

Fix (commit 3698ce4): the model bench makes every include of the deck absolute by one rule, the top
to its copy with ``$ROOT`` filled in and any file under ``benches/`` to the project's, and stops on
any other include. Tests run it on ``regulation.sp`` itself and on decks with unknown, missing and
malformed includes.
