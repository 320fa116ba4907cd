Wide single-finger transistors read far too little current
===========================================================

The first try of the linear bias generator held vf 40 to 110 mV below VCTRL at the top of
the window at slow, and a wider output device made it worse, not better. An operating
point of the output device alone at slow (Vsg 0.70 V, Vsd 0.39 V) gave 84 uA at
w=30u and 60 uA at w=60u. A PMOS at l=0.26u and Vsg 0.70 V gave 64, 125, 178 and 89 uA at
w=5, 10, 20 and 40 um in one finger, and 509 uA at w=40u with ng=8.

Cause
-----

The kit's PSP model gives a single finger wider than about 10 um far too little
current in ngspice. Every scaled-up device of the first sweeps of the new cells (a 21 um P
starve, a 30 um V-to-I device) was hit by it, so those line delays were wrong as well.

Fix
---

Every device wider than 5 um is now split into fingers of at most 5 um with ``ng``. The
sweeps of the cells and the bias generator were all run again that way before any size
was chosen. The same rule already held in the pump, where every wide device has its
fingers.
