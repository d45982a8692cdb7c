ubdiff documents
================

These documents describe the design of the ubdiff cell kit and how it is checked. The characterisation method will follow.

.. toctree::
   :maxdepth: 1

   lvdcsl
   pg8_vectors
   layout
   design_review
