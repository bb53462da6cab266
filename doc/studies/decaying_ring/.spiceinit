* ngspice start-up settings for the decks of this folder (written for bobtau, not copied):
* ngbehavior=hsa reads nf and W as the SKY130 models expect (W is the total width of all fingers);
* ng_nomodcheck skips the model-parameter check, which only slows the library's loading.
set ngbehavior=hsa
set ng_nomodcheck
