.. ==============================================================================
.. design_notes.rst  Design failures met, with cause and fix
.. ==============================================================================

===========================
Stage-one MDAC: design notes
===========================

1 Failures and fixes
====================

Each entry is a failure met while the blocks were designed on the schematic, with its cause and the fix that the design
now carries.
