# Static timing

The OpenSTA scripts of the timed paths, with the SPEF and SDF that the bench writes, will be kept here. They are not built yet and stand in signoff/pending as plan:check:paths and plan:check:spef_sdf.
