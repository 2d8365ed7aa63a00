# Hyad model

(generated sections below; the page is written in full with the results)

## THD against amplitude

<!-- generated: model-thd -->
<!-- end: model-thd -->

## f0 and Q over codes and QT at the crossings

<!-- generated: model-sweep -->
<!-- end: model-sweep -->
