ldo_core view of the command benches
====================================

The trim and model benches write their own decks, which include signoff's header, signoff's netlist of
the listed cells ($SIGNOFF_NETLIST) and then spice/ldo.spice for the levels above. spice/ldo.spice brings
in the schematic of ldo_core as well, so every such deck defines ldo_core twice. ngspice keeps the first
definition and logs "redefinition of .subckt ldo_core, ignored" for the second. The bench therefore
simulates the view in signoff's netlist only because of the include order.

Each deck's run is checked by the shared ngspice runner in ldo_measure/trim.py, with
``check_core_view`` and ``core_view`` in ldo_measure/core.py. After ngspice has finished, a deck that
includes the netlist must pass these checks:

* The netlist holds exactly one ldo_core.
* Its view, as signoff states it, agrees with the body. signoff heads a drawn cell with a
  "ldo_core, extracted by the project" comment, and the body must then hold kit transistors and wiring
  capacitors and no instance of ldo_ea or ldo_bias. Under ``--schematic`` there is no such comment,
  and the body must instantiate ldo_ea and ldo_bias.
* The netlist is included before spice/ldo.spice.
* Where spice/ldo.spice is included too, the ngspice log reports that the second ldo_core was
  ignored.

A deck that includes spice/ldo.spice but not the netlist fails too. A failure stops the bench with a
message that names the deck and the check, and it is never retried with another shunt. Each deck that
passes prints the view it simulated, for example ``trim: trim_nominal simulated the extracted ldo_core
of .../cells.spice``.

The model bench's block decks (driver and Cc path) include only the netlist, so they get the first three
checks. Its model-only decks include neither file and are not checked.

Runs at tt
----------

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Command
     - Result
   * - ``signoff sim signoff/ldo.toml trim --corner tt --samples 0``
     - Every deck simulated the extracted core. vout_after_trim 0.7263 %, codes 15, 5 and 26.
   * - ``signoff sim signoff/ldo.toml trim --corner tt --samples 0 --schematic``
     - Every deck simulated the schematic core. vout_after_trim 0.7286 %, codes 15, 5 and 26.
   * - ``signoff sim signoff/ldo.toml model --corner tt --samples 0``
     - The dc, loop, driver, Cc path and transistor step decks simulated the extracted core.
       model_undershoot 37.99 mV (missed, at most 15).

The unit tests in tests/test_core_view.py use the small netlists tests/cases/core_*.spice.
