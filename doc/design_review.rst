Design review
=============

Each finding of the review of the architecture is listed with its severity, its fix and the test or run that covers it. No circuit or bench exists yet, so no finding is covered by a run.

==== ======== ============================================================ ==========================
ID   Severity Fix                                                          Covered by
==== ======== ============================================================ ==========================
R1   fatal    SW5 to SW8 close for cycles 0 to 5 of Precharge only         not yet, offset bench not built
R2   fatal    bench-only 1 GH fixture sets out in Sample and Read          not yet, stability and noise decks not built
R3   fatal    Ri sized from the measured gain, with the 1/wu term          not yet, function bench not built
R4   serious  equal trim steps of 9.5 %, code 3 nominal                    not yet, offset bench not built
R5   serious  one trim code for all four integrators                       not yet, offset bench not built
R6   serious  benches judge armed Reads only                               not yet, nonoverlap and function benches not built
R7   serious  A0 of 70 dB from 0.45 V to VDD - 0.25 V, crossings listed    not yet, crossing runs not made
R8   serious  armed at the end of the first Precharge slot                 not yet, sequencer and logic bench not built
R9   minor    offset budget of 3.5 mV with both signs                      not yet, offset bench not built
R10  minor    one offset run timed, no fault aimed at the offset row       not yet, offset bench not built
==== ======== ============================================================ ==========================
