dibsize
=======

dibsize sizes SKY130 analog blocks from gm/ID tables and design equations, and proves them in ngspice, Magic, netgen and KLayout.

.. toctree::
   :maxdepth: 2

   tables
   lna
   ldo
   design_review
