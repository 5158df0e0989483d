Design notes
============

Each entry is a failure met while designing the pixel or its benches, with its cause
and the fix that was made.

Event counter read a comparison as a file name
----------------------------------------------

The first event counter wrote a file named ``0.9`` and counted nonsense. In an ngspice
``let``, the character ``>`` redirects the output, so ``let high = v(a) > 0.9`` never
compared anything. Every control block now uses ``gt``, ``lt``, ``and`` and ``or``.

Negative expectations merged in a vector
----------------------------------------

Marking a window as not judged with an expected count of -1 failed, because
``compose ... values 1 -1`` is read as the single value ``1-1``. The counter now takes a
separate ``judged`` vector of ones and zeros.
