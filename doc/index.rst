ubdiff documents
================

These documents describe the design of the ubdiff cell kit and how it is checked.

.. toctree::
   :maxdepth: 1

   lvdcsl
   pg8_vectors
   characterisation
   phase
   block
   layout
   design_review
