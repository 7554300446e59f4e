* STATE {{state}}
* {{described}}
{{sources}}
{{instance}}
{{load}}
* Q's departure from its rail, the source that .meas par() of the single deck builds
bexcursion_{{state}} excursion_{{state}} 0 v = abs(v({{output}}) - {{rail}})
