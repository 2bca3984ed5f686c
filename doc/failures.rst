.. ==============================================================================
.. failures.rst                  Design failures met, with cause and fix
.. ==============================================================================

1 Failures
==========

No design failure has been recorded yet, because no bench has been run on the whole circuit.
