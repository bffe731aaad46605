# Controller not found from a path with capitals

The full run in `.ci/run` on a clean clone of commit c09649a under /tmp/ciF/main lost converter_dc and detector at every corner with "Unable to open input file" for /tmp/cif/main/build/rtl/nemwakesar_ctrl. ngspice lowercases the d_cosim model card, the path in sim_args included, so the command benches could not reach the compiled controller from any folder whose name has a capital letter. Every earlier run had been made from lowercase paths. The plain decks were not hit, because signoff links the controller into each run folder under a lowercase name.

Fix: the command benches do the same. benches/converter.py links build/rtl/nemwakesar_ctrl into the run folder as controller.vvp and names that link in the model card.
