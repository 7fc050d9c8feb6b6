.. ----------------------------------------------------------------------------
.. failures.rst  Design failures met on the way, with cause and fix
.. ----------------------------------------------------------------------------

=====================
lo10g design failures
=====================

Each entry gives what failed, why, and what was changed. Figures name the run
and view that showed them.

