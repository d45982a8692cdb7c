ubdiff documents
================

These documents describe the design of the ubdiff cell kit and how it is checked. The design review table is written. The description of the LVDCSL gate and its templates (``lvdcsl.rst``) and the characterisation method (``characterisation.rst``) will follow.

.. toctree::
   :maxdepth: 1

   layout
   design_review
