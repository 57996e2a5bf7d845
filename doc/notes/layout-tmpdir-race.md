# Layout builds that deleted each other's PCell module

A clean-clone CI run ended SIGNOFF FAIL on a fault that signoff could not build: the layout of input_pad_capacitance stopped with "FileNotFoundError: No such file or directory: '.../NoFillerStack_code_pre.py'". signoff builds both circuit faults at once, each with `make layout` in a copy of its own, and the kit's PCell library writes every preprocessed module under a fixed name in the temporary folder (tempfile.gettempdir()) and deletes it after import. One build deleted the file while the other was importing it. Four layout runs side by side failed this way in 2 of 12 tries, while the earlier green run had passed by timing alone.

layout/urbix_core.py now makes a folder of its own with mkdtemp before it imports the kit's library, points TMPDIR and tempfile.tempdir at it, and removes it at exit. Six builds started together all finished (each writing its own GDS), and no folder was left behind. scripts/kit_rules.py gives each of the kit's DRC runs its own TMPDIR under build/ for the same reason.
